/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_n40C_1v95") {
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
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
        cell_leakage_power : 0.029903;
        leakage_power () {
            value : 0.037512;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.044853;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.026365;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.033442;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.026101;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.033706;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.014954;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.022294;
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
            capacitance : 0.0070405;
            rise_capacitance : 0.0070404;
            fall_capacitance : 0.0070406;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065386;
            rise_capacitance : 0.0065382;
            fall_capacitance : 0.0065391;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0046199;
            rise_capacitance : 0.0046203;
            fall_capacitance : 0.0046195;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.096304;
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
                    values ("0.050671, 0.059704, 0.082904, 0.14286, 0.30041, 0.71922, 1.8367", \
                        "0.054571, 0.063510, 0.086614, 0.14653, 0.30414, 0.72314, 1.8406", \
                        "0.065001, 0.073814, 0.096679, 0.15649, 0.31430, 0.73356, 1.8513", \
                        "0.090029, 0.10046, 0.12385, 0.18329, 0.34101, 0.76058, 1.8786", \
                        "0.13062, 0.14703, 0.18220, 0.25030, 0.40743, 0.82680, 1.9451", \
                        "0.19766, 0.22228, 0.27631, 0.38064, 0.56548, 0.98353, 2.1013", \
                        "0.33034, 0.36330, 0.43836, 0.59242, 0.87215, 1.3504, 2.4653");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032565, 0.037379, 0.047777, 0.069492, 0.11741, 0.23644, 0.55223", \
                        "0.034917, 0.039889, 0.050541, 0.072472, 0.12050, 0.23955, 0.55524", \
                        "0.041095, 0.047357, 0.059517, 0.082568, 0.13110, 0.25017, 0.56595", \
                        "0.044989, 0.054684, 0.073954, 0.10469, 0.15610, 0.27545, 0.59104", \
                        "0.037444, 0.051043, 0.080193, 0.13132, 0.20556, 0.33115, 0.64624", \
                        "0.0058309, 0.023582, 0.062142, 0.13855, 0.26226, 0.44411, 0.77008", \
                        "-0.085635, -0.060667, -0.0073049, 0.096056, 0.28441, 0.57803, 1.0369");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029457, 0.041363, 0.073393, 0.15952, 0.38974, 1.0053, 2.6485", \
                        "0.029504, 0.041383, 0.073364, 0.15952, 0.38996, 1.0053, 2.6485", \
                        "0.029711, 0.041527, 0.073444, 0.15962, 0.39000, 1.0052, 2.6484", \
                        "0.038093, 0.047972, 0.076250, 0.15974, 0.38998, 1.0053, 2.6485", \
                        "0.060512, 0.074138, 0.10374, 0.17323, 0.39011, 1.0052, 2.6482", \
                        "0.098242, 0.11842, 0.16160, 0.24308, 0.42470, 1.0053, 2.6485", \
                        "0.16525, 0.19110, 0.25234, 0.37433, 0.58852, 1.0757, 2.6487");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016578, 0.020571, 0.029780, 0.051345, 0.10720, 0.26282, 0.68766", \
                        "0.017471, 0.021361, 0.030356, 0.051668, 0.10730, 0.26283, 0.68766", \
                        "0.024182, 0.027435, 0.034740, 0.053872, 0.10814, 0.26296, 0.68757", \
                        "0.040032, 0.045306, 0.053951, 0.067783, 0.11274, 0.26349, 0.68761", \
                        "0.060624, 0.070508, 0.088699, 0.11199, 0.14738, 0.27214, 0.68757", \
                        "0.091602, 0.10464, 0.13342, 0.18295, 0.24306, 0.34904, 0.70243", \
                        "0.15602, 0.17162, 0.20688, 0.27963, 0.39818, 0.55945, 0.86702");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014059, 0.015760, 0.020202, 0.031756, 0.062154, 0.14297, 0.35857", \
                        "0.014030, 0.015716, 0.020130, 0.031676, 0.062101, 0.14295, 0.35856", \
                        "0.013948, 0.015603, 0.019972, 0.031495, 0.061961, 0.14287, 0.35853", \
                        "0.013918, 0.015538, 0.019849, 0.031306, 0.061754, 0.14273, 0.35846", \
                        "0.014086, 0.015661, 0.019888, 0.031235, 0.061570, 0.14253, 0.35833", \
                        "0.014985, 0.016446, 0.020509, 0.031631, 0.061698, 0.14245, 0.35819", \
                        "0.018349, 0.019522, 0.023120, 0.033678, 0.063113, 0.14317, 0.35839");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0075266, -0.0090264, -0.013155, -0.024394, -0.054584, -0.13530, -0.35089", \
                        "-0.0076168, -0.0091104, -0.013217, -0.024423, -0.054592, -0.13530, -0.35088", \
                        "-0.0076681, -0.0091847, -0.013292, -0.024468, -0.054605, -0.13530, -0.35087", \
                        "-0.0075430, -0.0091372, -0.013319, -0.024510, -0.054622, -0.13529, -0.35086", \
                        "-0.0069319, -0.0086578, -0.013063, -0.024433, -0.054600, -0.13527, -0.35084", \
                        "-0.0053029, -0.0071552, -0.011881, -0.023757, -0.054287, -0.13512, -0.35075", \
                        "-0.0013529, -0.0033754, -0.0084733, -0.021157, -0.052759, -0.13431, -0.35033");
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
                    values ("0.050663, 0.059688, 0.082904, 0.14285, 0.30041, 0.71922, 1.8367", \
                        "0.054571, 0.063505, 0.086610, 0.14652, 0.30414, 0.72313, 1.8406", \
                        "0.064999, 0.073800, 0.096664, 0.15649, 0.31430, 0.73356, 1.8513", \
                        "0.090029, 0.10046, 0.12385, 0.18327, 0.34101, 0.76057, 1.8786", \
                        "0.13062, 0.14703, 0.18220, 0.25030, 0.40741, 0.82680, 1.9451", \
                        "0.19766, 0.22228, 0.27631, 0.38064, 0.56548, 0.98353, 2.1013", \
                        "0.33034, 0.36330, 0.43836, 0.59242, 0.87215, 1.3504, 2.4653");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032539, 0.037356, 0.047752, 0.069474, 0.11738, 0.23638, 0.55204", \
                        "0.034879, 0.039867, 0.050513, 0.072451, 0.12048, 0.23952, 0.55520", \
                        "0.041072, 0.047341, 0.059501, 0.082557, 0.13109, 0.25016, 0.56594", \
                        "0.044981, 0.054684, 0.073954, 0.10469, 0.15609, 0.27545, 0.59104", \
                        "0.037440, 0.051039, 0.080187, 0.13132, 0.20556, 0.33115, 0.64624", \
                        "0.0058300, 0.023582, 0.062140, 0.13855, 0.26226, 0.44411, 0.77008", \
                        "-0.085635, -0.060669, -0.0073056, 0.096055, 0.28441, 0.57803, 1.0369");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029452, 0.041363, 0.073310, 0.15952, 0.38974, 1.0053, 2.6485", \
                        "0.029489, 0.041379, 0.073362, 0.15952, 0.38995, 1.0053, 2.6485", \
                        "0.029711, 0.041522, 0.073444, 0.15938, 0.38998, 1.0052, 2.6484", \
                        "0.038093, 0.047968, 0.076250, 0.15974, 0.38988, 1.0053, 2.6485", \
                        "0.060512, 0.074138, 0.10373, 0.17303, 0.39011, 1.0052, 2.6482", \
                        "0.098241, 0.11842, 0.16160, 0.24308, 0.42470, 1.0053, 2.6485", \
                        "0.16525, 0.19109, 0.25234, 0.37433, 0.58851, 1.0757, 2.6486");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016552, 0.020552, 0.029777, 0.051345, 0.10718, 0.26282, 0.68766", \
                        "0.017466, 0.021361, 0.030356, 0.051668, 0.10729, 0.26283, 0.68766", \
                        "0.024182, 0.027435, 0.034740, 0.053869, 0.10814, 0.26296, 0.68757", \
                        "0.040032, 0.045306, 0.053928, 0.067783, 0.11274, 0.26349, 0.68760", \
                        "0.060618, 0.070504, 0.088697, 0.11199, 0.14738, 0.27214, 0.68752", \
                        "0.091589, 0.10464, 0.13341, 0.18295, 0.24306, 0.34904, 0.70243", \
                        "0.15602, 0.17161, 0.20688, 0.27963, 0.39817, 0.55944, 0.86702");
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
                    values ("0.050671, 0.059704, 0.082901, 0.14286, 0.30041, 0.71921, 1.8367", \
                        "0.054569, 0.063510, 0.086614, 0.14653, 0.30413, 0.72314, 1.8406", \
                        "0.065001, 0.073814, 0.096679, 0.15643, 0.31428, 0.73356, 1.8513", \
                        "0.090029, 0.10046, 0.12385, 0.18329, 0.34097, 0.76058, 1.8786", \
                        "0.13062, 0.14703, 0.18220, 0.25030, 0.40743, 0.82680, 1.9451", \
                        "0.19766, 0.22228, 0.27631, 0.38064, 0.56548, 0.98352, 2.1013", \
                        "0.33034, 0.36330, 0.43836, 0.59242, 0.87215, 1.3504, 2.4653");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032565, 0.037379, 0.047777, 0.069492, 0.11741, 0.23644, 0.55223", \
                        "0.034917, 0.039889, 0.050541, 0.072472, 0.12050, 0.23955, 0.55524", \
                        "0.041095, 0.047357, 0.059517, 0.082568, 0.13110, 0.25017, 0.56595", \
                        "0.044989, 0.054671, 0.073908, 0.10469, 0.15610, 0.27545, 0.59102", \
                        "0.037444, 0.051043, 0.080193, 0.13132, 0.20556, 0.33115, 0.64624", \
                        "0.0058309, 0.023582, 0.062142, 0.13855, 0.26226, 0.44411, 0.77008", \
                        "-0.085637, -0.060667, -0.0073049, 0.096056, 0.28441, 0.57803, 1.0369");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029457, 0.041348, 0.073393, 0.15952, 0.38973, 1.0052, 2.6485", \
                        "0.029504, 0.041383, 0.073364, 0.15948, 0.38996, 1.0053, 2.6485", \
                        "0.029697, 0.041527, 0.073411, 0.15962, 0.39000, 1.0052, 2.6484", \
                        "0.038092, 0.047972, 0.076249, 0.15970, 0.38998, 1.0051, 2.6485", \
                        "0.060485, 0.074137, 0.10374, 0.17323, 0.39002, 1.0052, 2.6482", \
                        "0.098242, 0.11842, 0.16160, 0.24308, 0.42468, 1.0053, 2.6485", \
                        "0.16523, 0.19110, 0.25233, 0.37433, 0.58852, 1.0756, 2.6487");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016578, 0.020571, 0.029780, 0.051343, 0.10720, 0.26278, 0.68745", \
                        "0.017471, 0.021353, 0.030355, 0.051656, 0.10730, 0.26283, 0.68766", \
                        "0.024169, 0.027428, 0.034723, 0.053872, 0.10813, 0.26296, 0.68757", \
                        "0.040031, 0.045292, 0.053951, 0.067774, 0.11274, 0.26349, 0.68761", \
                        "0.060624, 0.070508, 0.088699, 0.11198, 0.14738, 0.27214, 0.68757", \
                        "0.091602, 0.10463, 0.13342, 0.18294, 0.24305, 0.34904, 0.70243", \
                        "0.15602, 0.17162, 0.20687, 0.27963, 0.39818, 0.55945, 0.86700");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047694, 0.056753, 0.079991, 0.14001, 0.29764, 0.71643, 1.8340", \
                        "0.051826, 0.060748, 0.083846, 0.14386, 0.30169, 0.72068, 1.8383", \
                        "0.062644, 0.071451, 0.094277, 0.15413, 0.31223, 0.73165, 1.8495", \
                        "0.087937, 0.098561, 0.12210, 0.18158, 0.33947, 0.75924, 1.8775", \
                        "0.12853, 0.14517, 0.18065, 0.24907, 0.40628, 0.82584, 1.9444", \
                        "0.19610, 0.22080, 0.27494, 0.37951, 0.56456, 0.98272, 2.1008", \
                        "0.32943, 0.36236, 0.43747, 0.59145, 0.87134, 1.3498, 2.4647");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038303, 0.043255, 0.053869, 0.075872, 0.12410, 0.24327, 0.55907", \
                        "0.040175, 0.045247, 0.056033, 0.078186, 0.12649, 0.24563, 0.56129", \
                        "0.046313, 0.052314, 0.064211, 0.087239, 0.13597, 0.25522, 0.57102", \
                        "0.049485, 0.059435, 0.078492, 0.10859, 0.15996, 0.27946, 0.59508", \
                        "0.039595, 0.053650, 0.083559, 0.13517, 0.20926, 0.33476, 0.64983", \
                        "0.0062832, 0.024202, 0.063216, 0.14090, 0.26617, 0.44803, 0.77384", \
                        "-0.085744, -0.060761, -0.0073015, 0.096407, 0.28678, 0.58273, 1.0409");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029006, 0.040914, 0.073037, 0.15939, 0.38971, 1.0049, 2.6483", \
                        "0.029036, 0.040975, 0.073012, 0.15937, 0.38971, 1.0049, 2.6483", \
                        "0.029445, 0.041159, 0.073090, 0.15923, 0.38977, 1.0051, 2.6482", \
                        "0.038705, 0.048463, 0.076264, 0.15951, 0.38982, 1.0051, 2.6483", \
                        "0.061155, 0.074811, 0.10433, 0.17345, 0.38977, 1.0051, 2.6484", \
                        "0.098931, 0.11903, 0.16216, 0.24338, 0.42500, 1.0051, 2.6482", \
                        "0.16555, 0.19134, 0.25238, 0.37439, 0.58863, 1.0759, 2.6485");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017756, 0.021597, 0.030626, 0.052073, 0.10780, 0.26315, 0.68777", \
                        "0.018332, 0.022096, 0.030963, 0.052272, 0.10786, 0.26315, 0.68786", \
                        "0.024061, 0.027057, 0.034320, 0.054005, 0.10852, 0.26323, 0.68764", \
                        "0.041609, 0.046317, 0.053881, 0.067192, 0.11286, 0.26384, 0.68787", \
                        "0.062739, 0.072799, 0.090781, 0.11315, 0.14714, 0.27232, 0.68797", \
                        "0.092366, 0.10568, 0.13525, 0.18590, 0.24541, 0.34891, 0.70234", \
                        "0.15606, 0.17166, 0.20725, 0.28119, 0.40226, 0.56206, 0.86615");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011095, 0.012819, 0.017292, 0.028872, 0.059286, 0.14011, 0.35571", \
                        "0.011041, 0.012740, 0.017179, 0.028760, 0.059220, 0.14009, 0.35571", \
                        "0.010934, 0.012597, 0.016985, 0.028543, 0.059057, 0.14001, 0.35568", \
                        "0.010897, 0.012519, 0.016839, 0.028317, 0.058809, 0.13984, 0.35560", \
                        "0.011071, 0.012642, 0.016872, 0.028227, 0.058584, 0.13959, 0.35545", \
                        "0.011988, 0.013445, 0.017503, 0.028622, 0.058693, 0.13946, 0.35526", \
                        "0.015363, 0.016533, 0.020128, 0.030676, 0.060102, 0.14017, 0.35542");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0045740, -0.0060719, -0.010192, -0.021417, -0.051599, -0.13231, -0.34790", \
                        "-0.0046554, -0.0061515, -0.010255, -0.021454, -0.051616, -0.13232, -0.34790", \
                        "-0.0046715, -0.0061976, -0.010316, -0.021500, -0.051639, -0.13233, -0.34790", \
                        "-0.0045028, -0.0061070, -0.010309, -0.021523, -0.051654, -0.13233, -0.34790", \
                        "-0.0038754, -0.0056073, -0.010025, -0.021419, -0.051615, -0.13231, -0.34789", \
                        "-0.0022576, -0.0041071, -0.0088336, -0.020724, -0.051281, -0.13214, -0.34779", \
                        "0.0016712, -0.00034919, -0.0054394, -0.018113, -0.049730, -0.13131, -0.34736");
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
                    values ("0.047685, 0.056735, 0.079970, 0.14000, 0.29762, 0.71639, 1.8339", \
                        "0.051807, 0.060739, 0.083831, 0.14385, 0.30169, 0.72066, 1.8383", \
                        "0.062644, 0.071445, 0.094264, 0.15413, 0.31223, 0.73165, 1.8495", \
                        "0.087936, 0.098560, 0.12209, 0.18158, 0.33947, 0.75924, 1.8775", \
                        "0.12853, 0.14517, 0.18065, 0.24907, 0.40626, 0.82584, 1.9444", \
                        "0.19610, 0.22080, 0.27494, 0.37951, 0.56456, 0.98272, 2.1008", \
                        "0.32943, 0.36236, 0.43747, 0.59145, 0.87134, 1.3498, 2.4647");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038293, 0.043236, 0.053856, 0.075864, 0.12410, 0.24325, 0.55906", \
                        "0.040155, 0.045232, 0.056019, 0.078174, 0.12648, 0.24560, 0.56127", \
                        "0.046303, 0.052308, 0.064203, 0.087229, 0.13596, 0.25521, 0.57101", \
                        "0.049478, 0.059435, 0.078457, 0.10859, 0.15996, 0.27946, 0.59505", \
                        "0.039591, 0.053650, 0.083559, 0.13517, 0.20926, 0.33476, 0.64983", \
                        "0.0062803, 0.024201, 0.063216, 0.14090, 0.26617, 0.44803, 0.77381", \
                        "-0.085744, -0.060762, -0.0073021, 0.096406, 0.28678, 0.58273, 1.0409");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028998, 0.040907, 0.073037, 0.15939, 0.38966, 1.0049, 2.6483", \
                        "0.029036, 0.040956, 0.073012, 0.15937, 0.38971, 1.0049, 2.6483", \
                        "0.029427, 0.041159, 0.073090, 0.15923, 0.38977, 1.0051, 2.6482", \
                        "0.038705, 0.048462, 0.076264, 0.15951, 0.38982, 1.0051, 2.6483", \
                        "0.061123, 0.074810, 0.10433, 0.17345, 0.38977, 1.0051, 2.6484", \
                        "0.098924, 0.11901, 0.16205, 0.24338, 0.42500, 1.0051, 2.6481", \
                        "0.16555, 0.19127, 0.25238, 0.37438, 0.58862, 1.0759, 2.6485");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017756, 0.021581, 0.030626, 0.052073, 0.10780, 0.26315, 0.68777", \
                        "0.018328, 0.022093, 0.030963, 0.052272, 0.10786, 0.26315, 0.68786", \
                        "0.024061, 0.027051, 0.034320, 0.054003, 0.10852, 0.26323, 0.68764", \
                        "0.041609, 0.046298, 0.053881, 0.067192, 0.11285, 0.26384, 0.68787", \
                        "0.062737, 0.072793, 0.090781, 0.11315, 0.14712, 0.27232, 0.68790", \
                        "0.092366, 0.10568, 0.13525, 0.18590, 0.24541, 0.34891, 0.70234", \
                        "0.15606, 0.17165, 0.20725, 0.28119, 0.40226, 0.56206, 0.86615");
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
                    values ("0.047694, 0.056753, 0.079991, 0.14001, 0.29764, 0.71643, 1.8340", \
                        "0.051826, 0.060748, 0.083846, 0.14386, 0.30169, 0.72068, 1.8383", \
                        "0.062638, 0.071451, 0.094277, 0.15413, 0.31223, 0.73165, 1.8495", \
                        "0.087937, 0.098561, 0.12210, 0.18155, 0.33947, 0.75923, 1.8775", \
                        "0.12853, 0.14517, 0.18065, 0.24907, 0.40628, 0.82584, 1.9444", \
                        "0.19610, 0.22080, 0.27493, 0.37951, 0.56456, 0.98269, 2.1008", \
                        "0.32940, 0.36236, 0.43746, 0.59145, 0.87134, 1.3497, 2.4647");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038303, 0.043255, 0.053869, 0.075872, 0.12410, 0.24327, 0.55907", \
                        "0.040175, 0.045247, 0.056033, 0.078186, 0.12649, 0.24563, 0.56129", \
                        "0.046313, 0.052314, 0.064211, 0.087239, 0.13597, 0.25522, 0.57102", \
                        "0.049485, 0.059435, 0.078492, 0.10859, 0.15996, 0.27946, 0.59508", \
                        "0.039595, 0.053637, 0.083558, 0.13517, 0.20925, 0.33476, 0.64969", \
                        "0.0062832, 0.024202, 0.063216, 0.14090, 0.26617, 0.44803, 0.77384", \
                        "-0.085746, -0.060761, -0.0073015, 0.096407, 0.28677, 0.58273, 1.0409");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029006, 0.040914, 0.073023, 0.15939, 0.38971, 1.0049, 2.6483", \
                        "0.029027, 0.040975, 0.072935, 0.15937, 0.38971, 1.0049, 2.6482", \
                        "0.029445, 0.041101, 0.072996, 0.15923, 0.38977, 1.0051, 2.6481", \
                        "0.038703, 0.048463, 0.076264, 0.15942, 0.38982, 1.0051, 2.6483", \
                        "0.061155, 0.074811, 0.10433, 0.17344, 0.38972, 1.0051, 2.6484", \
                        "0.098931, 0.11903, 0.16216, 0.24338, 0.42496, 1.0050, 2.6482", \
                        "0.16553, 0.19134, 0.25234, 0.37439, 0.58863, 1.0759, 2.6485");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017755, 0.021597, 0.030622, 0.052067, 0.10779, 0.26313, 0.68770", \
                        "0.018332, 0.022096, 0.030958, 0.052257, 0.10786, 0.26315, 0.68786", \
                        "0.024055, 0.027057, 0.034315, 0.054005, 0.10851, 0.26320, 0.68759", \
                        "0.041604, 0.046317, 0.053866, 0.067191, 0.11286, 0.26382, 0.68785", \
                        "0.062739, 0.072799, 0.090777, 0.11315, 0.14714, 0.27232, 0.68797", \
                        "0.092357, 0.10568, 0.13525, 0.18590, 0.24541, 0.34891, 0.70185", \
                        "0.15606, 0.17166, 0.20725, 0.28119, 0.40226, 0.56206, 0.86585");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10457, 0.11353, 0.13661, 0.19651, 0.35452, 0.77421, 1.8922", \
                        "0.10916, 0.11812, 0.14120, 0.20108, 0.35908, 0.77887, 1.8970", \
                        "0.12155, 0.13054, 0.15362, 0.21352, 0.37147, 0.79120, 1.9093", \
                        "0.15184, 0.16081, 0.18392, 0.24382, 0.40168, 0.82121, 1.9395", \
                        "0.20867, 0.21770, 0.24086, 0.30092, 0.45876, 0.87801, 1.9961", \
                        "0.29886, 0.30793, 0.33121, 0.39160, 0.54955, 0.96882, 2.0866", \
                        "0.45626, 0.46537, 0.48858, 0.54915, 0.70756, 1.1268, 2.2439");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066665, 0.071455, 0.081796, 0.10341, 0.15123, 0.27017, 0.58587", \
                        "0.071236, 0.076013, 0.086371, 0.10799, 0.15580, 0.27480, 0.59055", \
                        "0.083437, 0.088200, 0.098557, 0.12019, 0.16800, 0.28698, 0.60278", \
                        "0.11265, 0.11748, 0.12792, 0.14963, 0.19750, 0.31648, 0.63217", \
                        "0.16456, 0.17039, 0.18251, 0.20617, 0.25556, 0.37466, 0.69032", \
                        "0.24909, 0.25634, 0.27143, 0.29938, 0.35235, 0.47319, 0.78914", \
                        "0.40012, 0.40911, 0.42782, 0.46239, 0.52307, 0.64700, 0.96320");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030417, 0.042194, 0.073987, 0.15977, 0.38994, 1.0052, 2.6485", \
                        "0.030433, 0.042194, 0.073991, 0.15987, 0.38998, 1.0052, 2.6483", \
                        "0.030426, 0.042186, 0.073979, 0.15986, 0.39001, 1.0051, 2.6484", \
                        "0.030403, 0.042168, 0.073977, 0.15981, 0.38991, 1.0052, 2.6485", \
                        "0.032849, 0.043552, 0.074294, 0.16002, 0.39007, 1.0051, 2.6484", \
                        "0.039446, 0.049131, 0.077112, 0.16071, 0.39035, 1.0055, 2.6485", \
                        "0.052381, 0.062590, 0.088109, 0.16459, 0.39143, 1.0057, 2.6487");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017670, 0.021476, 0.030450, 0.051929, 0.10775, 0.26305, 0.68766", \
                        "0.017667, 0.021460, 0.030456, 0.051929, 0.10773, 0.26312, 0.68787", \
                        "0.017709, 0.021523, 0.030515, 0.051957, 0.10775, 0.26313, 0.68769", \
                        "0.018260, 0.021793, 0.030626, 0.051997, 0.10776, 0.26312, 0.68769", \
                        "0.023406, 0.027136, 0.035592, 0.055747, 0.10955, 0.26322, 0.68779", \
                        "0.031242, 0.035726, 0.045208, 0.065096, 0.11593, 0.26625, 0.68828", \
                        "0.041903, 0.047279, 0.058716, 0.080861, 0.12921, 0.27111, 0.69012");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026368, 0.028021, 0.032391, 0.043908, 0.074417, 0.15542, 0.37114", \
                        "0.026132, 0.027785, 0.032157, 0.043674, 0.074181, 0.15519, 0.37093", \
                        "0.025976, 0.027636, 0.032010, 0.043529, 0.074017, 0.15503, 0.37078", \
                        "0.025989, 0.027648, 0.032027, 0.043550, 0.074017, 0.15499, 0.37075", \
                        "0.026280, 0.027938, 0.032310, 0.043833, 0.074295, 0.15523, 0.37097", \
                        "0.027336, 0.028983, 0.033343, 0.044859, 0.075293, 0.15620, 0.37190", \
                        "0.030417, 0.032049, 0.036387, 0.047886, 0.078321, 0.15919, 0.37477");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094079, 0.0078506, 0.0036437, -0.0076689, -0.037908, -0.11865, -0.33425", \
                        "0.0091838, 0.0076302, 0.0034272, -0.0078785, -0.038112, -0.11885, -0.33445", \
                        "0.0090362, 0.0074849, 0.0032921, -0.0080006, -0.038227, -0.11896, -0.33456", \
                        "0.0090426, 0.0074864, 0.0033028, -0.0079670, -0.038175, -0.11890, -0.33450", \
                        "0.0094136, 0.0078419, 0.0036443, -0.0076221, -0.037811, -0.11854, -0.33414", \
                        "0.010667, 0.0090632, 0.0048259, -0.0064718, -0.036696, -0.11744, -0.33301", \
                        "0.014142, 0.012467, 0.0081247, -0.0032702, -0.033578, -0.11440, -0.33004");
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
                    values ("0.10457, 0.11353, 0.13661, 0.19651, 0.35452, 0.77421, 1.8922", \
                        "0.10916, 0.11812, 0.14120, 0.20108, 0.35908, 0.77887, 1.8970", \
                        "0.12155, 0.13054, 0.15362, 0.21352, 0.37147, 0.79120, 1.9093", \
                        "0.15184, 0.16081, 0.18392, 0.24382, 0.40168, 0.82121, 1.9395", \
                        "0.20867, 0.21770, 0.24086, 0.30092, 0.45876, 0.87801, 1.9961", \
                        "0.29886, 0.30793, 0.33121, 0.39160, 0.54955, 0.96882, 2.0866", \
                        "0.45626, 0.46537, 0.48858, 0.54915, 0.70756, 1.1268, 2.2439");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055329, 0.060288, 0.070908, 0.092914, 0.14115, 0.26034, 0.57613", \
                        "0.059692, 0.064635, 0.075266, 0.097277, 0.14552, 0.26463, 0.58039", \
                        "0.070597, 0.075567, 0.086200, 0.10826, 0.15653, 0.27570, 0.59155", \
                        "0.092718, 0.097668, 0.10830, 0.13041, 0.17875, 0.29797, 0.61382", \
                        "0.10793, 0.11291, 0.12361, 0.14574, 0.19397, 0.31294, 0.62869", \
                        "0.10662, 0.11167, 0.12245, 0.14469, 0.19309, 0.31213, 0.62734", \
                        "0.059617, 0.064958, 0.076231, 0.098998, 0.14790, 0.26751, 0.58297");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030417, 0.042194, 0.073987, 0.15977, 0.38994, 1.0052, 2.6485", \
                        "0.030433, 0.042194, 0.073991, 0.15987, 0.38998, 1.0052, 2.6483", \
                        "0.030426, 0.042186, 0.073979, 0.15986, 0.39001, 1.0051, 2.6484", \
                        "0.030403, 0.042168, 0.073977, 0.15981, 0.38991, 1.0052, 2.6485", \
                        "0.030812, 0.042524, 0.074294, 0.16002, 0.39004, 1.0051, 2.6484", \
                        "0.031473, 0.043161, 0.075042, 0.16071, 0.39035, 1.0054, 2.6485", \
                        "0.032701, 0.043933, 0.075434, 0.16157, 0.39131, 1.0057, 2.6486");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017670, 0.021476, 0.030450, 0.051929, 0.10775, 0.26305, 0.68764", \
                        "0.017667, 0.021460, 0.030456, 0.051929, 0.10773, 0.26312, 0.68787", \
                        "0.017709, 0.021523, 0.030515, 0.051957, 0.10775, 0.26313, 0.68769", \
                        "0.018115, 0.021753, 0.030626, 0.051997, 0.10776, 0.26312, 0.68769", \
                        "0.018272, 0.021955, 0.030756, 0.052000, 0.10742, 0.26282, 0.68779", \
                        "0.018660, 0.022339, 0.031092, 0.052329, 0.10783, 0.26267, 0.68733", \
                        "0.020587, 0.024204, 0.032781, 0.053641, 0.10893, 0.26365, 0.68735");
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
                    values ("0.048612, 0.057242, 0.079472, 0.13800, 0.29432, 0.71246, 1.8296", \
                        "0.052817, 0.061438, 0.083747, 0.14243, 0.29881, 0.71696, 1.8341", \
                        "0.061590, 0.070219, 0.092591, 0.15149, 0.30811, 0.72630, 1.8434", \
                        "0.072563, 0.081286, 0.10385, 0.16294, 0.31974, 0.73802, 1.8552", \
                        "0.081336, 0.090331, 0.11293, 0.17213, 0.32924, 0.74757, 1.8646", \
                        "0.075829, 0.085991, 0.10941, 0.16847, 0.32553, 0.74404, 1.8611", \
                        "0.022509, 0.035648, 0.063482, 0.12424, 0.28120, 0.69955, 1.8165");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066665, 0.071455, 0.081796, 0.10341, 0.15123, 0.27017, 0.58587", \
                        "0.071236, 0.076013, 0.086371, 0.10799, 0.15580, 0.27480, 0.59055", \
                        "0.083437, 0.088200, 0.098557, 0.12019, 0.16800, 0.28698, 0.60278", \
                        "0.11265, 0.11748, 0.12792, 0.14963, 0.19750, 0.31648, 0.63217", \
                        "0.16456, 0.17039, 0.18251, 0.20617, 0.25556, 0.37466, 0.69032", \
                        "0.24909, 0.25634, 0.27143, 0.29938, 0.35235, 0.47319, 0.78914", \
                        "0.40012, 0.40911, 0.42782, 0.46239, 0.52307, 0.64700, 0.96320");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029097, 0.041013, 0.073100, 0.15939, 0.38965, 1.0051, 2.6483", \
                        "0.029134, 0.041006, 0.073046, 0.15922, 0.38978, 1.0051, 2.6483", \
                        "0.029237, 0.041104, 0.073118, 0.15920, 0.38973, 1.0051, 2.6482", \
                        "0.030275, 0.041809, 0.073570, 0.15950, 0.38981, 1.0050, 2.6481", \
                        "0.032849, 0.043552, 0.074209, 0.15971, 0.39007, 1.0051, 2.6481", \
                        "0.039446, 0.049131, 0.077112, 0.16040, 0.39022, 1.0055, 2.6484", \
                        "0.052381, 0.062590, 0.088109, 0.16459, 0.39143, 1.0057, 2.6487");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017654, 0.021354, 0.030171, 0.051426, 0.10714, 0.26279, 0.68766", \
                        "0.017631, 0.021343, 0.030154, 0.051408, 0.10712, 0.26272, 0.68757", \
                        "0.017647, 0.021344, 0.030137, 0.051389, 0.10711, 0.26279, 0.68747", \
                        "0.018260, 0.021793, 0.030421, 0.051512, 0.10717, 0.26278, 0.68765", \
                        "0.023406, 0.027136, 0.035592, 0.055747, 0.10955, 0.26322, 0.68760", \
                        "0.031242, 0.035726, 0.045208, 0.065096, 0.11593, 0.26625, 0.68828", \
                        "0.041903, 0.047279, 0.058716, 0.080861, 0.12921, 0.27111, 0.69012");
                }
            }
        }
    }
}
