/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__tt_125C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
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
        cell_leakage_power : 0.032257;
        leakage_power () {
            value : 0.064514;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.064514;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.040330;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.024185;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.024185;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.040330;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : -0.000000074940;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : -0.000000074940;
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
            capacitance : 0.0042746;
            rise_capacitance : 0.0042740;
            fall_capacitance : 0.0042751;
            max_transition : 0.78050;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0043928;
            rise_capacitance : 0.0043931;
            fall_capacitance : 0.0043925;
            max_transition : 0.78054;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0020163;
            rise_capacitance : 0.0020166;
            fall_capacitance : 0.0020161;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0020792;
            rise_capacitance : 0.0020797;
            fall_capacitance : 0.0020786;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.084075;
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
                    values ("0.014763, 0.019104, 0.031273, 0.064831, 0.15523, 0.39719, 1.0436", \
                        "0.017825, 0.021499, 0.032140, 0.064205, 0.15378, 0.39534, 1.0416", \
                        "0.022925, 0.027982, 0.039345, 0.066655, 0.15221, 0.39189, 1.0370", \
                        "0.027898, 0.034831, 0.050723, 0.083619, 0.15721, 0.38749, 1.0288", \
                        "0.031917, 0.040480, 0.061406, 0.10726, 0.19587, 0.39566, 1.0168", \
                        "0.035077, 0.044816, 0.069446, 0.12848, 0.25191, 0.48137, 1.0267", \
                        "0.037382, 0.048142, 0.075659, 0.14368, 0.30251, 0.62385, 1.2063");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012975, 0.016196, 0.024954, 0.048611, 0.11201, 0.28154, 0.73424", \
                        "0.017111, 0.020174, 0.028416, 0.051583, 0.11467, 0.28404, 0.73668", \
                        "0.023382, 0.027929, 0.038005, 0.059843, 0.12153, 0.29014, 0.74243", \
                        "0.030322, 0.036961, 0.051860, 0.081554, 0.14047, 0.30562, 0.75631", \
                        "0.037038, 0.046089, 0.067182, 0.11084, 0.19092, 0.34822, 0.79148", \
                        "0.041203, 0.052859, 0.081144, 0.14216, 0.25980, 0.46643, 0.88648", \
                        "0.041904, 0.055002, 0.088812, 0.16901, 0.33425, 0.63910, 1.1593");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034306, 0.044006, 0.071519, 0.14766, 0.35167, 0.89667, 2.3514", \
                        "0.043696, 0.052093, 0.076500, 0.14843, 0.35179, 0.89671, 2.3515", \
                        "0.071431, 0.077948, 0.097939, 0.16124, 0.35260, 0.89644, 2.3517", \
                        "0.14299, 0.14819, 0.16212, 0.21262, 0.38049, 0.89719, 2.3514", \
                        "0.30300, 0.30993, 0.32665, 0.36358, 0.49674, 0.95233, 2.3518", \
                        "0.66929, 0.67583, 0.69443, 0.74193, 0.84253, 1.2084, 2.4518", \
                        "1.5177, 1.5234, 1.5394, 1.5874, 1.7146, 1.9872, 3.0058");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016072, 0.020786, 0.034201, 0.070517, 0.16750, 0.42660, 1.1195", \
                        "0.021358, 0.024571, 0.035633, 0.070544, 0.16757, 0.42688, 1.1192", \
                        "0.044908, 0.044674, 0.048790, 0.075131, 0.16765, 0.42686, 1.1194", \
                        "0.10895, 0.10708, 0.10469, 0.10901, 0.17757, 0.42695, 1.1196", \
                        "0.26627, 0.26196, 0.25304, 0.24340, 0.25401, 0.44445, 1.1191", \
                        "0.63416, 0.62923, 0.61655, 0.58901, 0.56148, 0.60502, 1.1461", \
                        "1.4831, 1.4780, 1.4645, 1.4300, 1.3562, 1.2907, 1.4713");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0041354, -0.0054879, -0.0091008, -0.018750, -0.044512, -0.11330, -0.29701", \
                        "-0.0041362, -0.0054889, -0.0091020, -0.018749, -0.044512, -0.11331, -0.29701", \
                        "-0.0041364, -0.0054894, -0.0091022, -0.018750, -0.044512, -0.11331, -0.29701", \
                        "-0.0041365, -0.0054897, -0.0091025, -0.018750, -0.044512, -0.11331, -0.29701", \
                        "-0.0041366, -0.0054900, -0.0091030, -0.018750, -0.044513, -0.11331, -0.29701", \
                        "-0.0041366, -0.0054901, -0.0091030, -0.018751, -0.044512, -0.11331, -0.29701", \
                        "-0.0041373, -0.0054902, -0.0091026, -0.018750, -0.044512, -0.11331, -0.29701");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025168, 0.0011628, -0.0024497, -0.012097, -0.037858, -0.10665, -0.29036", \
                        "0.0025175, 0.0011637, -0.0024488, -0.012096, -0.037858, -0.10665, -0.29036", \
                        "0.0025176, 0.0011648, -0.0024481, -0.012096, -0.037858, -0.10665, -0.29035", \
                        "0.0025185, 0.0011650, -0.0024475, -0.012095, -0.037858, -0.10665, -0.29035", \
                        "0.0025169, 0.0011654, -0.0024478, -0.012095, -0.037857, -0.10665, -0.29036", \
                        "0.0025180, 0.0011652, -0.0024475, -0.012095, -0.037857, -0.10665, -0.29035", \
                        "0.0025187, 0.0011657, -0.0024476, -0.012095, -0.037857, -0.10665, -0.29035");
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
                    values ("0.014755, 0.019101, 0.031271, 0.064829, 0.15523, 0.39719, 1.0436", \
                        "0.017819, 0.021498, 0.032137, 0.064203, 0.15378, 0.39534, 1.0416", \
                        "0.022925, 0.027982, 0.039344, 0.066655, 0.15221, 0.39189, 1.0370", \
                        "0.027898, 0.034831, 0.050723, 0.083616, 0.15720, 0.38749, 1.0288", \
                        "0.031917, 0.040480, 0.061406, 0.10726, 0.19587, 0.39565, 1.0168", \
                        "0.035077, 0.044816, 0.069446, 0.12848, 0.25191, 0.48137, 1.0267", \
                        "0.037382, 0.048142, 0.075659, 0.14368, 0.30251, 0.62385, 1.2063");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012975, 0.016196, 0.024954, 0.048611, 0.11201, 0.28154, 0.73418", \
                        "0.017100, 0.020174, 0.028416, 0.051583, 0.11467, 0.28404, 0.73668", \
                        "0.023382, 0.027929, 0.038005, 0.059843, 0.12153, 0.29014, 0.74243", \
                        "0.030322, 0.036961, 0.051850, 0.081554, 0.14047, 0.30562, 0.75631", \
                        "0.037038, 0.046089, 0.067182, 0.11084, 0.19092, 0.34822, 0.79148", \
                        "0.041203, 0.052859, 0.081144, 0.14216, 0.25980, 0.46643, 0.88648", \
                        "0.041904, 0.055002, 0.088812, 0.16900, 0.33425, 0.63910, 1.1593");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034304, 0.044006, 0.071519, 0.14763, 0.35165, 0.89666, 2.3514", \
                        "0.043696, 0.052093, 0.076500, 0.14843, 0.35179, 0.89671, 2.3515", \
                        "0.071431, 0.077948, 0.097939, 0.16124, 0.35260, 0.89642, 2.3517", \
                        "0.14299, 0.14819, 0.16212, 0.21262, 0.38049, 0.89719, 2.3514", \
                        "0.30300, 0.30993, 0.32665, 0.36358, 0.49674, 0.95233, 2.3518", \
                        "0.66929, 0.67583, 0.69443, 0.74193, 0.84253, 1.2084, 2.4518", \
                        "1.5177, 1.5234, 1.5394, 1.5874, 1.7146, 1.9872, 3.0058");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016071, 0.020774, 0.034201, 0.070517, 0.16750, 0.42660, 1.1195", \
                        "0.021350, 0.024561, 0.035630, 0.070544, 0.16757, 0.42688, 1.1192", \
                        "0.044886, 0.044653, 0.048779, 0.075120, 0.16765, 0.42686, 1.1194", \
                        "0.10892, 0.10704, 0.10468, 0.10898, 0.17757, 0.42695, 1.1196", \
                        "0.26624, 0.26192, 0.25300, 0.24340, 0.25401, 0.44445, 1.1191", \
                        "0.63414, 0.62920, 0.61652, 0.58898, 0.56145, 0.60502, 1.1461", \
                        "1.4831, 1.4779, 1.4645, 1.4300, 1.3562, 1.2906, 1.4713");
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
                    values ("0.014763, 0.019104, 0.031273, 0.064831, 0.15522, 0.39719, 1.0436", \
                        "0.017825, 0.021499, 0.032140, 0.064205, 0.15378, 0.39534, 1.0416", \
                        "0.022925, 0.027982, 0.039345, 0.066655, 0.15221, 0.39189, 1.0370", \
                        "0.027893, 0.034829, 0.050723, 0.083619, 0.15721, 0.38749, 1.0288", \
                        "0.031917, 0.040479, 0.061405, 0.10726, 0.19587, 0.39566, 1.0168", \
                        "0.035076, 0.044814, 0.069445, 0.12848, 0.25191, 0.48137, 1.0267", \
                        "0.037380, 0.048140, 0.075658, 0.14368, 0.30251, 0.62385, 1.2063");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012968, 0.016188, 0.024944, 0.048600, 0.11200, 0.28153, 0.73424", \
                        "0.017111, 0.020168, 0.028410, 0.051574, 0.11466, 0.28403, 0.73668", \
                        "0.023364, 0.027924, 0.037999, 0.059835, 0.12152, 0.29013, 0.74242", \
                        "0.030310, 0.036948, 0.051860, 0.081547, 0.14046, 0.30561, 0.75630", \
                        "0.037011, 0.046078, 0.067176, 0.11083, 0.19092, 0.34821, 0.79147", \
                        "0.041192, 0.052858, 0.081134, 0.14216, 0.25979, 0.46642, 0.88647", \
                        "0.041903, 0.055001, 0.088811, 0.16901, 0.33425, 0.63909, 1.1593");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034306, 0.043997, 0.071513, 0.14766, 0.35167, 0.89667, 2.3514", \
                        "0.043687, 0.052074, 0.076491, 0.14842, 0.35178, 0.89671, 2.3515", \
                        "0.071421, 0.077937, 0.097904, 0.16123, 0.35260, 0.89644, 2.3517", \
                        "0.14298, 0.14818, 0.16211, 0.21259, 0.38048, 0.89719, 2.3514", \
                        "0.30298, 0.30991, 0.32664, 0.36357, 0.49674, 0.95232, 2.3518", \
                        "0.66928, 0.67581, 0.69441, 0.74191, 0.84251, 1.2084, 2.4518", \
                        "1.5176, 1.5234, 1.5393, 1.5874, 1.7146, 1.9872, 3.0058");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016072, 0.020786, 0.034200, 0.070513, 0.16749, 0.42660, 1.1192", \
                        "0.021358, 0.024571, 0.035633, 0.070544, 0.16757, 0.42688, 1.1192", \
                        "0.044908, 0.044674, 0.048790, 0.075131, 0.16765, 0.42686, 1.1194", \
                        "0.10895, 0.10708, 0.10469, 0.10901, 0.17755, 0.42695, 1.1196", \
                        "0.26627, 0.26196, 0.25304, 0.24339, 0.25401, 0.44445, 1.1191", \
                        "0.63416, 0.62923, 0.61655, 0.58901, 0.56148, 0.60502, 1.1461", \
                        "1.4831, 1.4780, 1.4645, 1.4300, 1.3562, 1.2907, 1.4713");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014399, 0.018737, 0.030930, 0.064468, 0.15492, 0.39689, 1.0431", \
                        "0.017336, 0.021087, 0.031747, 0.063860, 0.15346, 0.39497, 1.0411", \
                        "0.022322, 0.027467, 0.038887, 0.066265, 0.15187, 0.39154, 1.0369", \
                        "0.027094, 0.034130, 0.050136, 0.083150, 0.15679, 0.38702, 1.0282", \
                        "0.031138, 0.039693, 0.060660, 0.10665, 0.19541, 0.39521, 1.0163", \
                        "0.034279, 0.044020, 0.068648, 0.12770, 0.25129, 0.48089, 1.0263", \
                        "0.036581, 0.047342, 0.074864, 0.14288, 0.30175, 0.62326, 1.2058");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012649, 0.015868, 0.024628, 0.048279, 0.11169, 0.28118, 0.73383", \
                        "0.016779, 0.019870, 0.028106, 0.051256, 0.11434, 0.28370, 0.73621", \
                        "0.022989, 0.027579, 0.037686, 0.059525, 0.12120, 0.28982, 0.74197", \
                        "0.029857, 0.036543, 0.051541, 0.081265, 0.14015, 0.30530, 0.75595", \
                        "0.036440, 0.045474, 0.066700, 0.11043, 0.19060, 0.34791, 0.79101", \
                        "0.040482, 0.052185, 0.080492, 0.14167, 0.25941, 0.46611, 0.88615", \
                        "0.041118, 0.054233, 0.088084, 0.16838, 0.33375, 0.63873, 1.1590");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034292, 0.043998, 0.071374, 0.14790, 0.35181, 0.89654, 2.3516", \
                        "0.043480, 0.051991, 0.076463, 0.14837, 0.35184, 0.89667, 2.3518", \
                        "0.071211, 0.077565, 0.097827, 0.16119, 0.35262, 0.89659, 2.3517", \
                        "0.14264, 0.14785, 0.16186, 0.21232, 0.38037, 0.89714, 2.3517", \
                        "0.30263, 0.30955, 0.32631, 0.36320, 0.49648, 0.95234, 2.3518", \
                        "0.66892, 0.67546, 0.69406, 0.74157, 0.84221, 1.2083, 2.4520", \
                        "1.5173, 1.5230, 1.5390, 1.5870, 1.7143, 1.9870, 3.0056");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016106, 0.020811, 0.034203, 0.070499, 0.16755, 0.42686, 1.1193", \
                        "0.021554, 0.024792, 0.035712, 0.070542, 0.16761, 0.42685, 1.1195", \
                        "0.045309, 0.045099, 0.049034, 0.075230, 0.16763, 0.42669, 1.1194", \
                        "0.10930, 0.10743, 0.10509, 0.10935, 0.17759, 0.42699, 1.1193", \
                        "0.26665, 0.26236, 0.25341, 0.24379, 0.25427, 0.44438, 1.1194", \
                        "0.63452, 0.62960, 0.61691, 0.58937, 0.56188, 0.60545, 1.1461", \
                        "1.4835, 1.4783, 1.4648, 1.4304, 1.3566, 1.2911, 1.4716");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046293, -0.0059803, -0.0095933, -0.019244, -0.045006, -0.11380, -0.29750", \
                        "-0.0046298, -0.0059825, -0.0095953, -0.019242, -0.045006, -0.11380, -0.29750", \
                        "-0.0046298, -0.0059830, -0.0095954, -0.019243, -0.045006, -0.11380, -0.29750", \
                        "-0.0046312, -0.0059838, -0.0095964, -0.019244, -0.045006, -0.11380, -0.29750", \
                        "-0.0046306, -0.0059839, -0.0095971, -0.019244, -0.045007, -0.11380, -0.29750", \
                        "-0.0046308, -0.0059845, -0.0095976, -0.019245, -0.045007, -0.11380, -0.29750", \
                        "-0.0046315, -0.0059845, -0.0095962, -0.019244, -0.045007, -0.11380, -0.29750");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0030119, 0.0016551, -0.0019579, -0.011605, -0.037365, -0.10616, -0.28986", \
                        "0.0030110, 0.0016545, -0.0019555, -0.011603, -0.037364, -0.10616, -0.28986", \
                        "0.0030114, 0.0016581, -0.0019549, -0.011602, -0.037364, -0.10616, -0.28986", \
                        "0.0030119, 0.0016585, -0.0019546, -0.011602, -0.037364, -0.10616, -0.28986", \
                        "0.0030104, 0.0016587, -0.0019537, -0.011602, -0.037364, -0.10616, -0.28986", \
                        "0.0030116, 0.0016587, -0.0019538, -0.011601, -0.037364, -0.10616, -0.28986", \
                        "0.0030122, 0.0016590, -0.0019540, -0.011602, -0.037364, -0.10616, -0.28986");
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
                    values ("0.014398, 0.018730, 0.030928, 0.064466, 0.15492, 0.39689, 1.0431", \
                        "0.017336, 0.021086, 0.031746, 0.063858, 0.15346, 0.39496, 1.0411", \
                        "0.022322, 0.027465, 0.038886, 0.066264, 0.15186, 0.39154, 1.0369", \
                        "0.027094, 0.034130, 0.050131, 0.083150, 0.15678, 0.38701, 1.0282", \
                        "0.031138, 0.039693, 0.060660, 0.10665, 0.19541, 0.39521, 1.0163", \
                        "0.034279, 0.044020, 0.068648, 0.12770, 0.25129, 0.48089, 1.0263", \
                        "0.036581, 0.047342, 0.074864, 0.14288, 0.30175, 0.62326, 1.2058");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012649, 0.015868, 0.024628, 0.048279, 0.11169, 0.28118, 0.73383", \
                        "0.016779, 0.019870, 0.028106, 0.051256, 0.11434, 0.28370, 0.73621", \
                        "0.022989, 0.027578, 0.037686, 0.059525, 0.12120, 0.28982, 0.74197", \
                        "0.029850, 0.036539, 0.051525, 0.081265, 0.14015, 0.30530, 0.75595", \
                        "0.036436, 0.045474, 0.066700, 0.11043, 0.19060, 0.34791, 0.79101", \
                        "0.040482, 0.052185, 0.080492, 0.14167, 0.25941, 0.46611, 0.88615", \
                        "0.041118, 0.054233, 0.088084, 0.16838, 0.33375, 0.63873, 1.1590");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034292, 0.043998, 0.071374, 0.14790, 0.35181, 0.89654, 2.3516", \
                        "0.043480, 0.051991, 0.076463, 0.14837, 0.35184, 0.89667, 2.3518", \
                        "0.071204, 0.077565, 0.097827, 0.16119, 0.35262, 0.89659, 2.3517", \
                        "0.14264, 0.14785, 0.16186, 0.21231, 0.38037, 0.89714, 2.3517", \
                        "0.30263, 0.30955, 0.32631, 0.36319, 0.49648, 0.95234, 2.3518", \
                        "0.66892, 0.67546, 0.69406, 0.74157, 0.84221, 1.2083, 2.4520", \
                        "1.5173, 1.5230, 1.5390, 1.5870, 1.7143, 1.9870, 3.0056");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016106, 0.020809, 0.034203, 0.070493, 0.16754, 0.42686, 1.1191", \
                        "0.021538, 0.024783, 0.035704, 0.070527, 0.16761, 0.42685, 1.1195", \
                        "0.045279, 0.045058, 0.049020, 0.075230, 0.16763, 0.42669, 1.1194", \
                        "0.10927, 0.10740, 0.10506, 0.10933, 0.17759, 0.42699, 1.1193", \
                        "0.26662, 0.26232, 0.25338, 0.24375, 0.25425, 0.44431, 1.1194", \
                        "0.63450, 0.62957, 0.61688, 0.58933, 0.56185, 0.60545, 1.1461", \
                        "1.4834, 1.4783, 1.4648, 1.4303, 1.3566, 1.2910, 1.4716");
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
                    values ("0.014399, 0.018737, 0.030930, 0.064468, 0.15492, 0.39689, 1.0431", \
                        "0.017336, 0.021087, 0.031747, 0.063860, 0.15346, 0.39497, 1.0411", \
                        "0.022321, 0.027467, 0.038887, 0.066265, 0.15187, 0.39154, 1.0369", \
                        "0.027093, 0.034128, 0.050136, 0.083149, 0.15679, 0.38702, 1.0282", \
                        "0.031138, 0.039692, 0.060659, 0.10665, 0.19541, 0.39521, 1.0163", \
                        "0.034278, 0.044019, 0.068647, 0.12770, 0.25129, 0.48089, 1.0263", \
                        "0.036579, 0.047340, 0.074862, 0.14288, 0.30175, 0.62326, 1.2058");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012643, 0.015860, 0.024620, 0.048271, 0.11168, 0.28117, 0.73377", \
                        "0.016773, 0.019864, 0.028101, 0.051248, 0.11434, 0.28370, 0.73621", \
                        "0.022988, 0.027579, 0.037676, 0.059523, 0.12119, 0.28981, 0.74196", \
                        "0.029857, 0.036543, 0.051541, 0.081247, 0.14015, 0.30529, 0.75594", \
                        "0.036440, 0.045466, 0.066695, 0.11041, 0.19060, 0.34791, 0.79100", \
                        "0.040482, 0.052184, 0.080483, 0.14167, 0.25940, 0.46609, 0.88614", \
                        "0.041116, 0.054232, 0.088083, 0.16838, 0.33375, 0.63872, 1.1590");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034281, 0.043996, 0.071371, 0.14790, 0.35179, 0.89654, 2.3516", \
                        "0.043464, 0.051982, 0.076458, 0.14837, 0.35183, 0.89666, 2.3518", \
                        "0.071211, 0.077550, 0.097818, 0.16118, 0.35261, 0.89658, 2.3517", \
                        "0.14263, 0.14784, 0.16185, 0.21232, 0.38035, 0.89713, 2.3517", \
                        "0.30262, 0.30953, 0.32630, 0.36320, 0.49643, 0.95233, 2.3518", \
                        "0.66891, 0.67544, 0.69404, 0.74156, 0.84220, 1.2083, 2.4519", \
                        "1.5173, 1.5230, 1.5390, 1.5870, 1.7142, 1.9870, 3.0056");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016106, 0.020811, 0.034202, 0.070499, 0.16755, 0.42686, 1.1193", \
                        "0.021554, 0.024792, 0.035712, 0.070542, 0.16761, 0.42685, 1.1195", \
                        "0.045309, 0.045099, 0.049034, 0.075225, 0.16762, 0.42668, 1.1194", \
                        "0.10930, 0.10743, 0.10509, 0.10935, 0.17757, 0.42699, 1.1193", \
                        "0.26665, 0.26236, 0.25341, 0.24379, 0.25427, 0.44438, 1.1194", \
                        "0.63452, 0.62960, 0.61691, 0.58937, 0.56188, 0.60545, 1.1461", \
                        "1.4835, 1.4783, 1.4648, 1.4304, 1.3566, 1.2911, 1.4716");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019113, 0.023872, 0.036633, 0.070636, 0.16137, 0.40340, 1.0498", \
                        "0.025098, 0.029578, 0.041938, 0.075667, 0.16623, 0.40832, 1.0547", \
                        "0.040381, 0.044969, 0.056153, 0.088403, 0.17804, 0.41960, 1.0659", \
                        "0.064488, 0.073527, 0.091123, 0.12203, 0.20762, 0.44698, 1.0920", \
                        "0.098925, 0.11412, 0.14570, 0.20048, 0.28505, 0.51456, 1.1547", \
                        "0.15381, 0.17581, 0.22473, 0.31909, 0.46742, 0.69054, 1.3088", \
                        "0.25085, 0.28182, 0.35140, 0.49264, 0.74606, 1.1206, 1.7067");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015175, 0.018542, 0.027505, 0.051327, 0.11483, 0.28440, 0.73711", \
                        "0.020264, 0.023608, 0.032489, 0.056228, 0.11969, 0.28921, 0.74191", \
                        "0.029410, 0.034281, 0.044474, 0.067962, 0.13112, 0.30044, 0.75296", \
                        "0.039723, 0.047635, 0.064435, 0.095532, 0.15834, 0.32684, 0.77889", \
                        "0.048997, 0.061271, 0.087521, 0.13762, 0.22227, 0.38947, 0.83966", \
                        "0.049932, 0.068429, 0.10855, 0.18585, 0.32109, 0.53798, 0.98348", \
                        "0.022541, 0.050359, 0.11068, 0.22780, 0.43585, 0.78272, 1.3259");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031914, 0.042604, 0.071305, 0.14792, 0.35184, 0.89670, 2.3517", \
                        "0.033651, 0.043594, 0.071446, 0.14791, 0.35181, 0.89649, 2.3516", \
                        "0.042517, 0.051228, 0.075757, 0.14838, 0.35184, 0.89671, 2.3517", \
                        "0.062582, 0.072570, 0.096545, 0.16078, 0.35277, 0.89669, 2.3518", \
                        "0.093032, 0.10880, 0.14224, 0.20921, 0.38044, 0.89754, 2.3516", \
                        "0.14013, 0.16316, 0.21336, 0.31100, 0.49187, 0.95326, 2.3519", \
                        "0.22134, 0.25241, 0.32321, 0.46870, 0.72968, 1.2050, 2.4559");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015479, 0.020587, 0.034185, 0.070493, 0.16761, 0.42695, 1.1195", \
                        "0.016987, 0.021457, 0.034283, 0.070532, 0.16761, 0.42689, 1.1188", \
                        "0.023971, 0.027950, 0.038708, 0.071298, 0.16760, 0.42685, 1.1195", \
                        "0.037198, 0.043032, 0.055789, 0.083716, 0.16944, 0.42693, 1.1192", \
                        "0.060468, 0.068806, 0.087430, 0.12377, 0.19813, 0.42966, 1.1192", \
                        "0.10295, 0.11532, 0.14222, 0.19538, 0.29167, 0.49068, 1.1225", \
                        "0.18150, 0.20098, 0.24152, 0.31919, 0.45979, 0.70727, 1.2429");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0027721, -0.0041279, -0.0077380, -0.017386, -0.043149, -0.11194, -0.29564", \
                        "-0.0027722, -0.0041244, -0.0077385, -0.017386, -0.043148, -0.11194, -0.29564", \
                        "-0.0027723, -0.0041230, -0.0077384, -0.017386, -0.043145, -0.11194, -0.29565", \
                        "-0.0027733, -0.0041252, -0.0077381, -0.017386, -0.043148, -0.11194, -0.29564", \
                        "-0.0027705, -0.0041251, -0.0077374, -0.017385, -0.043148, -0.11194, -0.29564", \
                        "-0.0027703, -0.0041238, -0.0077377, -0.017385, -0.043148, -0.11194, -0.29564", \
                        "-0.0027705, -0.0041241, -0.0077375, -0.017385, -0.043148, -0.11194, -0.29564");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011750, -0.00017758, -0.0037904, -0.013445, -0.039203, -0.10799, -0.29169", \
                        "0.0011755, -0.00017916, -0.0037908, -0.013438, -0.039201, -0.10799, -0.29171", \
                        "0.0011748, -0.00017814, -0.0037909, -0.013437, -0.039201, -0.10799, -0.29171", \
                        "0.0011748, -0.00017745, -0.0037910, -0.013439, -0.039201, -0.10799, -0.29170", \
                        "0.0011736, -0.00018067, -0.0037918, -0.013439, -0.039201, -0.10799, -0.29169", \
                        "0.0011732, -0.00017940, -0.0037926, -0.013439, -0.039200, -0.10799, -0.29169", \
                        "0.0011751, -0.00017781, -0.0037911, -0.013439, -0.039201, -0.10799, -0.29169");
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
                    values ("0.019113, 0.023872, 0.036633, 0.070636, 0.16137, 0.40340, 1.0498", \
                        "0.025098, 0.029578, 0.041938, 0.075667, 0.16623, 0.40832, 1.0547", \
                        "0.040381, 0.044969, 0.056153, 0.088403, 0.17804, 0.41960, 1.0659", \
                        "0.064488, 0.073527, 0.091123, 0.12203, 0.20762, 0.44698, 1.0920", \
                        "0.098925, 0.11412, 0.14570, 0.20048, 0.28505, 0.51456, 1.1547", \
                        "0.15381, 0.17581, 0.22473, 0.31909, 0.46742, 0.69054, 1.3088", \
                        "0.25085, 0.28182, 0.35140, 0.49264, 0.74606, 1.1206, 1.7067");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015175, 0.018542, 0.027505, 0.051327, 0.11483, 0.28440, 0.73711", \
                        "0.020264, 0.023608, 0.032489, 0.056228, 0.11969, 0.28921, 0.74191", \
                        "0.029410, 0.034281, 0.044474, 0.067962, 0.13112, 0.30044, 0.75296", \
                        "0.039723, 0.047635, 0.064435, 0.095532, 0.15834, 0.32684, 0.77889", \
                        "0.048997, 0.061271, 0.087521, 0.13762, 0.22227, 0.38947, 0.83966", \
                        "0.049932, 0.068429, 0.10855, 0.18585, 0.32109, 0.53798, 0.98348", \
                        "0.022541, 0.050359, 0.11068, 0.22780, 0.43585, 0.78272, 1.3259");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031842, 0.042604, 0.071171, 0.14792, 0.35184, 0.89670, 2.3516", \
                        "0.033581, 0.043549, 0.071400, 0.14791, 0.35176, 0.89649, 2.3516", \
                        "0.042517, 0.051228, 0.075757, 0.14838, 0.35182, 0.89667, 2.3517", \
                        "0.062582, 0.072570, 0.096545, 0.16073, 0.35274, 0.89663, 2.3518", \
                        "0.093032, 0.10880, 0.14224, 0.20921, 0.38016, 0.89754, 2.3516", \
                        "0.14013, 0.16316, 0.21336, 0.31100, 0.49187, 0.95314, 2.3519", \
                        "0.22134, 0.25241, 0.32321, 0.46870, 0.72968, 1.2050, 2.4558");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015479, 0.020587, 0.034183, 0.070493, 0.16761, 0.42679, 1.1193", \
                        "0.016895, 0.021358, 0.034251, 0.070532, 0.16761, 0.42685, 1.1188", \
                        "0.023931, 0.027908, 0.038613, 0.071252, 0.16760, 0.42685, 1.1195", \
                        "0.037135, 0.043013, 0.055722, 0.083623, 0.16939, 0.42676, 1.1191", \
                        "0.060137, 0.068806, 0.087372, 0.12367, 0.19813, 0.42966, 1.1187", \
                        "0.10284, 0.11519, 0.14204, 0.19510, 0.29156, 0.49013, 1.1225", \
                        "0.18127, 0.20086, 0.24139, 0.31890, 0.45965, 0.70718, 1.2428");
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
                    values ("0.018700, 0.023426, 0.036126, 0.070095, 0.16078, 0.40279, 1.0491", \
                        "0.024728, 0.029178, 0.041490, 0.075179, 0.16568, 0.40773, 1.0541", \
                        "0.039815, 0.044506, 0.055751, 0.087961, 0.17754, 0.41909, 1.0653", \
                        "0.063792, 0.072863, 0.090579, 0.12161, 0.20712, 0.44644, 1.0916", \
                        "0.098139, 0.11316, 0.14502, 0.19991, 0.28464, 0.51410, 1.1540", \
                        "0.15302, 0.17495, 0.22390, 0.31827, 0.46683, 0.69017, 1.3084", \
                        "0.25005, 0.28104, 0.35058, 0.49181, 0.74529, 1.1200, 1.7063");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014639, 0.017997, 0.026924, 0.050730, 0.11421, 0.28377, 0.73640", \
                        "0.019737, 0.023080, 0.031939, 0.055651, 0.11910, 0.28858, 0.74129", \
                        "0.028807, 0.033690, 0.043921, 0.067416, 0.13054, 0.29983, 0.75231", \
                        "0.039090, 0.047020, 0.063813, 0.094959, 0.15775, 0.32621, 0.77826", \
                        "0.048262, 0.060553, 0.086883, 0.13697, 0.22163, 0.38890, 0.83906", \
                        "0.049301, 0.067777, 0.10793, 0.18521, 0.32034, 0.53741, 0.98300", \
                        "0.021869, 0.049688, 0.11003, 0.22713, 0.43521, 0.78208, 1.3254");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031914, 0.042563, 0.071305, 0.14792, 0.35183, 0.89665, 2.3517", \
                        "0.033651, 0.043594, 0.071446, 0.14783, 0.35181, 0.89646, 2.3515", \
                        "0.042429, 0.051214, 0.075740, 0.14836, 0.35184, 0.89671, 2.3517", \
                        "0.062125, 0.072159, 0.096538, 0.16078, 0.35277, 0.89669, 2.3517", \
                        "0.092547, 0.10827, 0.14181, 0.20884, 0.38044, 0.89748, 2.3515", \
                        "0.13975, 0.16272, 0.21293, 0.31050, 0.49161, 0.95326, 2.3518", \
                        "0.22106, 0.25210, 0.32289, 0.46827, 0.72923, 1.2049, 2.4559");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015468, 0.020577, 0.034185, 0.070488, 0.16758, 0.42695, 1.1195", \
                        "0.016987, 0.021457, 0.034283, 0.070516, 0.16750, 0.42689, 1.1188", \
                        "0.023971, 0.027950, 0.038708, 0.071298, 0.16757, 0.42684, 1.1195", \
                        "0.037198, 0.043032, 0.055789, 0.083716, 0.16944, 0.42693, 1.1192", \
                        "0.060468, 0.068775, 0.087430, 0.12377, 0.19808, 0.42959, 1.1192", \
                        "0.10295, 0.11532, 0.14222, 0.19538, 0.29167, 0.49068, 1.1221", \
                        "0.18150, 0.20098, 0.24152, 0.31919, 0.45979, 0.70727, 1.2429");
                }
            }
        }
    }
}
