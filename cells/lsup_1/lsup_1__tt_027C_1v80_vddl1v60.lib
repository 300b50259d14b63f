/* gatelabs standard cells at tt_027C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v60") {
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
    operating_conditions ("tt_027C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.021859;
        leakage_power () {
            value : 0.022873;
            when : "!A";
        }
        leakage_power () {
            value : 0.020844;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0046562;
            rise_capacitance : 0.0046565;
            fall_capacitance : 0.0046560;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11943;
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
                    values ("0.051258, 0.059801, 0.081320, 0.13482, 0.27391, 0.64322, 1.6291", \
                        "0.056868, 0.065361, 0.086809, 0.14037, 0.27948, 0.64890, 1.6347", \
                        "0.070017, 0.078418, 0.099778, 0.15339, 0.29274, 0.66236, 1.6482", \
                        "0.096399, 0.10482, 0.12603, 0.17957, 0.31920, 0.68897, 1.6751", \
                        "0.14263, 0.15148, 0.17307, 0.22673, 0.36642, 0.73646, 1.7227", \
                        "0.22827, 0.23883, 0.26173, 0.31540, 0.45498, 0.82531, 1.8118", \
                        "0.40187, 0.41579, 0.44213, 0.49616, 0.63498, 1.0051, 1.9919");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25167, 0.25969, 0.27636, 0.30829, 0.37110, 0.51280, 0.87838", \
                        "0.25377, 0.26178, 0.27838, 0.31032, 0.37312, 0.51483, 0.88039", \
                        "0.26527, 0.27329, 0.28991, 0.32180, 0.38459, 0.52634, 0.89200", \
                        "0.29864, 0.30668, 0.32327, 0.35512, 0.41794, 0.55967, 0.92532", \
                        "0.37527, 0.38328, 0.39988, 0.43174, 0.49454, 0.63629, 1.0019", \
                        "0.51250, 0.52056, 0.53725, 0.56924, 0.63208, 0.77383, 1.1395", \
                        "0.74719, 0.75518, 0.77182, 0.80373, 0.86670, 1.0087, 1.3750");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026369, 0.037020, 0.064603, 0.13765, 0.33407, 0.86029, 2.2664", \
                        "0.026414, 0.037024, 0.064576, 0.13765, 0.33394, 0.86029, 2.2664", \
                        "0.026486, 0.037018, 0.064628, 0.13761, 0.33390, 0.86023, 2.2664", \
                        "0.027565, 0.037731, 0.064861, 0.13761, 0.33408, 0.86020, 2.2664", \
                        "0.031166, 0.040664, 0.066601, 0.13825, 0.33405, 0.86033, 2.2665", \
                        "0.041457, 0.049035, 0.071261, 0.13942, 0.33462, 0.86055, 2.2665", \
                        "0.057960, 0.064391, 0.081262, 0.14220, 0.33500, 0.86111, 2.2664");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029994, 0.034986, 0.046063, 0.071136, 0.13268, 0.30253, 0.77840", \
                        "0.030000, 0.035003, 0.046102, 0.071146, 0.13270, 0.30251, 0.77835", \
                        "0.029918, 0.035000, 0.046106, 0.071164, 0.13270, 0.30251, 0.77851", \
                        "0.029918, 0.035001, 0.046104, 0.071161, 0.13271, 0.30249, 0.77848", \
                        "0.029986, 0.034997, 0.046102, 0.071185, 0.13271, 0.30253, 0.77845", \
                        "0.030200, 0.035272, 0.046399, 0.071456, 0.13288, 0.30254, 0.77851", \
                        "0.030099, 0.035107, 0.046278, 0.071407, 0.13307, 0.30329, 0.77919");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025256, 0.026720, 0.030527, 0.040366, 0.066217, 0.13508, 0.31879", \
                        "0.025233, 0.026691, 0.030480, 0.040328, 0.066208, 0.13507, 0.31874", \
                        "0.025378, 0.026817, 0.030586, 0.040458, 0.066382, 0.13527, 0.31903", \
                        "0.026352, 0.027761, 0.031504, 0.041364, 0.067327, 0.13627, 0.32004", \
                        "0.029287, 0.030669, 0.034356, 0.044168, 0.070137, 0.13915, 0.32296", \
                        "0.036442, 0.037768, 0.041382, 0.051122, 0.077042, 0.14609, 0.32995", \
                        "0.053041, 0.054296, 0.057793, 0.067395, 0.093214, 0.16220, 0.34613");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041565, 0.040293, 0.036860, 0.027507, 0.0019676, -0.066762, -0.25056", \
                        "0.040535, 0.039250, 0.035817, 0.026449, 0.00089955, -0.067809, -0.25158", \
                        "0.039645, 0.038361, 0.034928, 0.025540, -0.0000062120, -0.068725, -0.25246", \
                        "0.039002, 0.037722, 0.034275, 0.024883, -0.00066500, -0.069375, -0.25307", \
                        "0.039183, 0.037898, 0.034452, 0.025055, -0.00049020, -0.069191, -0.25285", \
                        "0.040375, 0.039090, 0.035637, 0.026234, 0.00068280, -0.068016, -0.25167", \
                        "0.043135, 0.041842, 0.038385, 0.028979, 0.0034357, -0.065271, -0.24893");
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
                    values ("0.051258, 0.059801, 0.081320, 0.13482, 0.27391, 0.64322, 1.6291", \
                        "0.056868, 0.065361, 0.086809, 0.14037, 0.27948, 0.64890, 1.6347", \
                        "0.070017, 0.078418, 0.099778, 0.15339, 0.29274, 0.66236, 1.6482", \
                        "0.096399, 0.10482, 0.12603, 0.17957, 0.31920, 0.68897, 1.6751", \
                        "0.14263, 0.15148, 0.17307, 0.22673, 0.36642, 0.73646, 1.7227", \
                        "0.22827, 0.23883, 0.26173, 0.31540, 0.45498, 0.82531, 1.8118", \
                        "0.40187, 0.41579, 0.44213, 0.49616, 0.63498, 1.0051, 1.9919");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25167, 0.25969, 0.27636, 0.30829, 0.37110, 0.51280, 0.87838", \
                        "0.25377, 0.26178, 0.27838, 0.31032, 0.37312, 0.51483, 0.88039", \
                        "0.26527, 0.27329, 0.28991, 0.32180, 0.38459, 0.52634, 0.89200", \
                        "0.29864, 0.30668, 0.32327, 0.35512, 0.41794, 0.55967, 0.92532", \
                        "0.37527, 0.38328, 0.39988, 0.43174, 0.49454, 0.63629, 1.0019", \
                        "0.51250, 0.52056, 0.53725, 0.56924, 0.63208, 0.77383, 1.1395", \
                        "0.74719, 0.75518, 0.77182, 0.80373, 0.86670, 1.0087, 1.3750");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026369, 0.037020, 0.064603, 0.13765, 0.33407, 0.86029, 2.2664", \
                        "0.026414, 0.037024, 0.064576, 0.13765, 0.33394, 0.86029, 2.2664", \
                        "0.026486, 0.037018, 0.064628, 0.13761, 0.33390, 0.86023, 2.2664", \
                        "0.027565, 0.037731, 0.064861, 0.13761, 0.33408, 0.86020, 2.2664", \
                        "0.031166, 0.040664, 0.066601, 0.13825, 0.33405, 0.86033, 2.2665", \
                        "0.041457, 0.049035, 0.071261, 0.13942, 0.33462, 0.86055, 2.2665", \
                        "0.057960, 0.064391, 0.081262, 0.14220, 0.33500, 0.86111, 2.2664");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029994, 0.034986, 0.046063, 0.071136, 0.13268, 0.30253, 0.77840", \
                        "0.030000, 0.035003, 0.046102, 0.071146, 0.13270, 0.30251, 0.77835", \
                        "0.029918, 0.035000, 0.046106, 0.071164, 0.13270, 0.30251, 0.77851", \
                        "0.029918, 0.035001, 0.046104, 0.071161, 0.13271, 0.30249, 0.77848", \
                        "0.029986, 0.034997, 0.046102, 0.071185, 0.13271, 0.30253, 0.77845", \
                        "0.030200, 0.035272, 0.046399, 0.071456, 0.13288, 0.30254, 0.77851", \
                        "0.030099, 0.035107, 0.046278, 0.071407, 0.13307, 0.30329, 0.77919");
                }
            }
        }
    }
}
