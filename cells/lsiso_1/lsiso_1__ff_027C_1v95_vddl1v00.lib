/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v00") {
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.037445;
        leakage_power () {
            value : 0.038927;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.038357;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.036318;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.036180;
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
            capacitance : 0.0045974;
            rise_capacitance : 0.0045977;
            fall_capacitance : 0.0045971;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023722;
            rise_capacitance : 0.0023682;
            fall_capacitance : 0.0023763;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.070130;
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
                    values ("0.17986, 0.19411, 0.22606, 0.30849, 0.52948, 1.1185, 2.6889", \
                        "0.18771, 0.20185, 0.23381, 0.31624, 0.53723, 1.1262, 2.6967", \
                        "0.20583, 0.22007, 0.25199, 0.33440, 0.55541, 1.1445, 2.7149", \
                        "0.24962, 0.26385, 0.29576, 0.37804, 0.59893, 1.1881, 2.7587", \
                        "0.35724, 0.37130, 0.40318, 0.48524, 0.70575, 1.2949, 2.8657", \
                        "0.62111, 0.63496, 0.66640, 0.74775, 0.96706, 1.5554, 3.1262", \
                        "1.2319, 1.2455, 1.2763, 1.3562, 1.5732, 2.1588, 3.7282");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.65084, 0.65661, 0.66943, 0.69558, 0.74890, 0.87221, 1.1918", \
                        "0.65580, 0.66160, 0.67445, 0.70061, 0.75394, 0.87719, 1.1967", \
                        "0.66981, 0.67557, 0.68843, 0.71456, 0.76794, 0.89127, 1.2107", \
                        "0.70765, 0.71340, 0.72620, 0.75228, 0.80563, 0.92883, 1.2484", \
                        "0.80399, 0.80969, 0.82252, 0.84852, 0.90189, 1.0248, 1.3443", \
                        "1.0349, 1.0407, 1.0535, 1.0797, 1.1331, 1.2563, 1.5756", \
                        "1.5802, 1.5859, 1.5988, 1.6250, 1.6785, 1.8015, 2.1211");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080723, 0.092961, 0.12794, 0.23786, 0.55107, 1.3901, 3.6304", \
                        "0.080675, 0.092841, 0.12780, 0.23789, 0.55119, 1.3900, 3.6304", \
                        "0.080768, 0.092941, 0.12790, 0.23782, 0.55122, 1.3900, 3.6302", \
                        "0.080681, 0.092760, 0.12802, 0.23790, 0.55114, 1.3901, 3.6305", \
                        "0.080139, 0.092479, 0.12785, 0.23797, 0.55126, 1.3899, 3.6302", \
                        "0.078814, 0.091320, 0.12734, 0.23780, 0.55127, 1.3901, 3.6305", \
                        "0.081035, 0.092871, 0.12813, 0.23795, 0.55127, 1.3902, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028675, 0.032701, 0.042306, 0.064733, 0.12125, 0.27759, 0.71214", \
                        "0.028691, 0.032720, 0.042314, 0.064732, 0.12135, 0.27759, 0.71217", \
                        "0.028697, 0.032736, 0.042321, 0.064761, 0.12134, 0.27784, 0.71224", \
                        "0.028682, 0.032726, 0.042333, 0.064764, 0.12129, 0.27762, 0.71267", \
                        "0.028693, 0.032731, 0.042333, 0.064765, 0.12129, 0.27762, 0.71259", \
                        "0.028711, 0.032729, 0.042333, 0.064794, 0.12134, 0.27759, 0.71256", \
                        "0.028701, 0.032741, 0.042346, 0.064784, 0.12134, 0.27758, 0.71227");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041235, 0.042721, 0.046828, 0.058089, 0.088462, 0.16937, 0.38442", \
                        "0.041160, 0.042645, 0.046755, 0.058017, 0.088396, 0.16930, 0.38435", \
                        "0.041234, 0.042720, 0.046826, 0.058084, 0.088461, 0.16937, 0.38443", \
                        "0.042020, 0.043517, 0.047621, 0.058853, 0.089219, 0.17014, 0.38522", \
                        "0.045513, 0.047004, 0.051110, 0.062324, 0.092627, 0.17356, 0.38868", \
                        "0.057426, 0.058915, 0.062983, 0.074092, 0.10421, 0.18506, 0.40024", \
                        "0.086449, 0.087901, 0.091901, 0.10283, 0.13259, 0.21302, 0.42807");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061618, 0.060071, 0.055976, 0.044931, 0.014930, -0.065674, -0.28127", \
                        "0.061164, 0.059624, 0.055529, 0.044489, 0.014489, -0.066130, -0.28172", \
                        "0.060476, 0.058934, 0.054843, 0.043797, 0.013799, -0.066800, -0.28240", \
                        "0.059677, 0.058130, 0.054022, 0.042965, 0.012969, -0.067657, -0.28322", \
                        "0.058979, 0.057425, 0.053316, 0.042248, 0.012260, -0.068369, -0.28395", \
                        "0.058381, 0.056834, 0.052726, 0.041677, 0.011688, -0.068904, -0.28449", \
                        "0.058684, 0.057140, 0.053034, 0.041989, 0.012014, -0.068607, -0.28416");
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
                    values ("0.17986, 0.19411, 0.22606, 0.30849, 0.52948, 1.1185, 2.6889", \
                        "0.18771, 0.20185, 0.23381, 0.31624, 0.53723, 1.1262, 2.6967", \
                        "0.20583, 0.22007, 0.25199, 0.33440, 0.55541, 1.1445, 2.7149", \
                        "0.24962, 0.26385, 0.29576, 0.37804, 0.59893, 1.1881, 2.7587", \
                        "0.35724, 0.37130, 0.40318, 0.48524, 0.70575, 1.2949, 2.8657", \
                        "0.62111, 0.63496, 0.66640, 0.74775, 0.96706, 1.5554, 3.1262", \
                        "1.2319, 1.2455, 1.2763, 1.3562, 1.5732, 2.1588, 3.7282");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.65084, 0.65661, 0.66943, 0.69558, 0.74890, 0.87221, 1.1918", \
                        "0.65580, 0.66160, 0.67445, 0.70061, 0.75394, 0.87719, 1.1967", \
                        "0.66981, 0.67557, 0.68843, 0.71456, 0.76794, 0.89127, 1.2107", \
                        "0.70765, 0.71340, 0.72620, 0.75228, 0.80563, 0.92883, 1.2484", \
                        "0.80399, 0.80969, 0.82252, 0.84852, 0.90189, 1.0248, 1.3443", \
                        "1.0349, 1.0407, 1.0535, 1.0797, 1.1331, 1.2563, 1.5756", \
                        "1.5802, 1.5859, 1.5988, 1.6250, 1.6785, 1.8015, 2.1211");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080723, 0.092961, 0.12794, 0.23786, 0.55107, 1.3901, 3.6304", \
                        "0.080675, 0.092841, 0.12780, 0.23789, 0.55119, 1.3900, 3.6304", \
                        "0.080768, 0.092941, 0.12790, 0.23782, 0.55122, 1.3900, 3.6302", \
                        "0.080681, 0.092760, 0.12802, 0.23790, 0.55114, 1.3901, 3.6305", \
                        "0.080139, 0.092479, 0.12785, 0.23797, 0.55126, 1.3899, 3.6302", \
                        "0.078814, 0.091320, 0.12734, 0.23780, 0.55127, 1.3901, 3.6305", \
                        "0.081035, 0.092871, 0.12813, 0.23795, 0.55127, 1.3902, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028675, 0.032701, 0.042306, 0.064733, 0.12125, 0.27759, 0.71214", \
                        "0.028691, 0.032720, 0.042314, 0.064732, 0.12135, 0.27759, 0.71217", \
                        "0.028697, 0.032736, 0.042321, 0.064761, 0.12134, 0.27784, 0.71224", \
                        "0.028682, 0.032726, 0.042333, 0.064764, 0.12129, 0.27762, 0.71267", \
                        "0.028693, 0.032731, 0.042333, 0.064765, 0.12129, 0.27762, 0.71259", \
                        "0.028711, 0.032729, 0.042333, 0.064794, 0.12134, 0.27759, 0.71256", \
                        "0.028701, 0.032741, 0.042346, 0.064784, 0.12134, 0.27758, 0.71227");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063933, 0.076459, 0.10863, 0.19234, 0.41323, 1.0014, 2.5712", \
                        "0.067338, 0.079715, 0.11203, 0.19617, 0.41761, 1.0061, 2.5760", \
                        "0.076154, 0.088341, 0.12037, 0.20455, 0.42652, 1.0155, 2.5857", \
                        "0.094738, 0.10790, 0.13983, 0.22371, 0.44576, 1.0353, 2.6061", \
                        "0.12545, 0.14221, 0.18152, 0.26996, 0.49152, 1.0812, 2.6526", \
                        "0.18862, 0.20938, 0.25863, 0.36742, 0.60218, 1.1901, 2.7607", \
                        "0.31968, 0.34601, 0.40806, 0.54562, 0.83519, 1.4499, 3.0158");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016323, 0.019093, 0.026052, 0.043600, 0.089139, 0.20974, 0.53093", \
                        "0.020661, 0.023261, 0.030083, 0.047605, 0.093154, 0.21377, 0.53494", \
                        "0.027805, 0.031463, 0.039661, 0.057215, 0.10268, 0.22324, 0.54442", \
                        "0.034483, 0.039945, 0.052269, 0.077250, 0.12507, 0.24532, 0.56638", \
                        "0.035696, 0.043762, 0.062102, 0.099793, 0.16973, 0.29689, 0.61722", \
                        "0.017871, 0.029665, 0.056823, 0.11298, 0.21833, 0.40267, 0.73574", \
                        "-0.053087, -0.035887, 0.0040815, 0.087280, 0.24443, 0.52178, 0.99170");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058276, 0.074870, 0.11916, 0.23703, 0.55111, 1.3901, 3.6303", \
                        "0.058271, 0.074859, 0.11916, 0.23675, 0.55113, 1.3901, 3.6305", \
                        "0.058373, 0.074755, 0.11913, 0.23697, 0.55102, 1.3901, 3.6304", \
                        "0.065766, 0.080350, 0.12124, 0.23700, 0.55115, 1.3901, 3.6305", \
                        "0.089528, 0.10410, 0.14123, 0.24567, 0.55110, 1.3901, 3.6304", \
                        "0.12708, 0.14432, 0.18779, 0.29284, 0.57070, 1.3901, 3.6305", \
                        "0.19711, 0.21570, 0.26472, 0.38836, 0.67514, 1.4264, 3.6306");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014061, 0.017459, 0.026237, 0.049416, 0.11142, 0.27688, 0.71762", \
                        "0.015157, 0.018054, 0.026234, 0.049374, 0.11144, 0.27678, 0.71761", \
                        "0.022115, 0.024778, 0.031187, 0.050987, 0.11143, 0.27660, 0.71766", \
                        "0.034856, 0.038646, 0.047361, 0.065847, 0.11644, 0.27658, 0.71762", \
                        "0.057376, 0.062867, 0.075505, 0.10152, 0.15219, 0.28718, 0.71772", \
                        "0.098647, 0.10703, 0.12549, 0.16310, 0.23445, 0.36788, 0.73464", \
                        "0.17776, 0.19091, 0.21882, 0.27377, 0.37610, 0.56283, 0.90713");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013857, 0.015540, 0.019923, 0.031372, 0.061697, 0.14246, 0.35746", \
                        "0.013624, 0.015295, 0.019696, 0.031216, 0.061618, 0.14242, 0.35744", \
                        "0.013454, 0.015098, 0.019457, 0.030984, 0.061468, 0.14235, 0.35742", \
                        "0.013334, 0.014958, 0.019277, 0.030744, 0.061238, 0.14221, 0.35737", \
                        "0.013642, 0.015196, 0.019398, 0.030718, 0.061068, 0.14202, 0.35729", \
                        "0.015948, 0.017299, 0.021135, 0.031939, 0.061700, 0.14220, 0.35733", \
                        "0.022794, 0.023834, 0.027045, 0.036882, 0.065358, 0.14438, 0.35842");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00043126, -0.0011478, -0.0053742, -0.016683, -0.046903, -0.12762, -0.34319", \
                        "0.00028059, -0.0012868, -0.0054945, -0.016783, -0.046990, -0.12770, -0.34327", \
                        "0.00013106, -0.0014274, -0.0056146, -0.016873, -0.047056, -0.12775, -0.34331", \
                        "0.00013263, -0.0014462, -0.0056530, -0.016914, -0.047086, -0.12778, -0.34333", \
                        "0.00080424, -0.00085903, -0.0052146, -0.016649, -0.046943, -0.12770, -0.34330", \
                        "0.0033792, 0.0015865, -0.0030814, -0.015063, -0.045971, -0.12718, -0.34303", \
                        "0.010573, 0.0086034, 0.0035089, -0.0093957, -0.041846, -0.12470, -0.34171");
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
                    values ("0.063933, 0.076459, 0.10863, 0.19234, 0.41323, 1.0014, 2.5712", \
                        "0.067338, 0.079715, 0.11203, 0.19617, 0.41761, 1.0061, 2.5760", \
                        "0.076154, 0.088341, 0.12037, 0.20455, 0.42652, 1.0155, 2.5857", \
                        "0.094738, 0.10790, 0.13983, 0.22371, 0.44576, 1.0353, 2.6061", \
                        "0.12545, 0.14221, 0.18152, 0.26996, 0.49152, 1.0812, 2.6526", \
                        "0.18862, 0.20938, 0.25863, 0.36742, 0.60218, 1.1901, 2.7607", \
                        "0.31968, 0.34601, 0.40806, 0.54562, 0.83519, 1.4499, 3.0158");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016323, 0.019093, 0.026052, 0.043600, 0.089139, 0.20974, 0.53093", \
                        "0.020661, 0.023261, 0.030083, 0.047605, 0.093154, 0.21377, 0.53494", \
                        "0.027805, 0.031463, 0.039661, 0.057215, 0.10268, 0.22324, 0.54442", \
                        "0.034483, 0.039945, 0.052269, 0.077250, 0.12507, 0.24532, 0.56638", \
                        "0.035696, 0.043762, 0.062102, 0.099793, 0.16973, 0.29689, 0.61722", \
                        "0.017871, 0.029665, 0.056823, 0.11298, 0.21833, 0.40267, 0.73574", \
                        "-0.053087, -0.035887, 0.0040815, 0.087280, 0.24443, 0.52178, 0.99170");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058276, 0.074870, 0.11916, 0.23703, 0.55111, 1.3901, 3.6303", \
                        "0.058271, 0.074859, 0.11916, 0.23675, 0.55113, 1.3901, 3.6305", \
                        "0.058373, 0.074755, 0.11913, 0.23697, 0.55102, 1.3901, 3.6304", \
                        "0.065766, 0.080350, 0.12124, 0.23700, 0.55115, 1.3901, 3.6305", \
                        "0.089528, 0.10410, 0.14123, 0.24567, 0.55110, 1.3901, 3.6304", \
                        "0.12708, 0.14432, 0.18779, 0.29284, 0.57070, 1.3901, 3.6305", \
                        "0.19711, 0.21570, 0.26472, 0.38836, 0.67514, 1.4264, 3.6306");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014061, 0.017459, 0.026237, 0.049416, 0.11142, 0.27688, 0.71762", \
                        "0.015157, 0.018054, 0.026234, 0.049374, 0.11144, 0.27678, 0.71761", \
                        "0.022115, 0.024778, 0.031187, 0.050987, 0.11143, 0.27660, 0.71766", \
                        "0.034856, 0.038646, 0.047361, 0.065847, 0.11644, 0.27658, 0.71762", \
                        "0.057376, 0.062867, 0.075505, 0.10152, 0.15219, 0.28718, 0.71772", \
                        "0.098647, 0.10703, 0.12549, 0.16310, 0.23445, 0.36788, 0.73464", \
                        "0.17776, 0.19091, 0.21882, 0.27377, 0.37610, 0.56283, 0.90713");
                }
            }
        }
    }
}
