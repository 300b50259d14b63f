/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.024643;
        leakage_power () {
            value : 0.027086;
            when : "!A";
        }
        leakage_power () {
            value : 0.022200;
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
            capacitance : 0.0043622;
            rise_capacitance : 0.0043621;
            fall_capacitance : 0.0043623;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.23955;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26585, 0.28245, 0.31799, 0.37583, 0.48087, 0.77909, 1.6484", \
                        "0.27339, 0.28993, 0.32555, 0.38325, 0.48832, 0.78655, 1.6558", \
                        "0.29140, 0.30785, 0.34334, 0.40115, 0.50614, 0.80442, 1.6737", \
                        "0.33479, 0.35137, 0.38698, 0.44450, 0.54951, 0.84769, 1.7171", \
                        "0.44059, 0.45701, 0.49231, 0.54944, 0.65433, 0.95244, 1.8219", \
                        "0.70586, 0.72215, 0.75706, 0.81382, 0.91854, 1.2165, 2.0861", \
                        "1.3521, 1.3681, 1.4026, 1.4589, 1.5632, 1.8608, 2.7302");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.3130, 1.3199, 1.3355, 1.3662, 1.4246, 1.5490, 1.8740", \
                        "1.3174, 1.3244, 1.3400, 1.3707, 1.4292, 1.5536, 1.8787", \
                        "1.3300, 1.3370, 1.3525, 1.3833, 1.4417, 1.5660, 1.8911", \
                        "1.3660, 1.3730, 1.3885, 1.4191, 1.4775, 1.6018, 1.9270", \
                        "1.4640, 1.4710, 1.4864, 1.5171, 1.5752, 1.6990, 2.0241", \
                        "1.7064, 1.7133, 1.7288, 1.7594, 1.8176, 1.9418, 2.2663", \
                        "2.2805, 2.2875, 2.3030, 2.3337, 2.3920, 2.5169, 2.8412");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.085461, 0.093912, 0.10813, 0.12937, 0.24283, 0.66322, 1.9029", \
                        "0.085355, 0.093712, 0.10790, 0.12932, 0.24289, 0.66324, 1.9028", \
                        "0.085040, 0.093713, 0.10800, 0.12926, 0.24294, 0.66324, 1.9027", \
                        "0.085062, 0.093511, 0.10779, 0.12903, 0.24302, 0.66312, 1.9028", \
                        "0.083943, 0.092455, 0.10688, 0.12843, 0.24299, 0.66308, 1.9028", \
                        "0.082909, 0.091332, 0.10539, 0.12780, 0.24290, 0.66337, 1.9025", \
                        "0.081657, 0.089984, 0.10446, 0.12735, 0.24296, 0.66359, 1.9029");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033629, 0.037673, 0.047019, 0.067164, 0.11470, 0.24757, 0.65901", \
                        "0.033635, 0.037680, 0.047017, 0.067203, 0.11471, 0.24756, 0.65909", \
                        "0.033636, 0.037683, 0.047015, 0.067219, 0.11471, 0.24758, 0.65907", \
                        "0.033628, 0.037682, 0.046968, 0.067178, 0.11478, 0.24761, 0.65911", \
                        "0.033629, 0.037686, 0.046978, 0.067210, 0.11475, 0.24759, 0.65903", \
                        "0.033630, 0.037707, 0.047012, 0.067229, 0.11471, 0.24762, 0.65908", \
                        "0.033634, 0.037688, 0.046978, 0.067179, 0.11473, 0.24762, 0.65902");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054505, 0.055564, 0.059350, 0.071928, 0.11008, 0.22175, 0.54605", \
                        "0.054406, 0.055459, 0.059227, 0.071820, 0.10998, 0.22164, 0.54594", \
                        "0.054269, 0.055332, 0.059102, 0.071706, 0.10985, 0.22153, 0.54582", \
                        "0.054372, 0.055441, 0.059229, 0.071812, 0.10997, 0.22162, 0.54591", \
                        "0.055375, 0.056448, 0.060265, 0.072857, 0.11099, 0.22260, 0.54695", \
                        "0.061377, 0.062461, 0.066289, 0.078886, 0.11694, 0.22850, 0.55288", \
                        "0.081091, 0.082205, 0.086051, 0.098592, 0.13651, 0.24779, 0.57219");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.076405, 0.074855, 0.070455, 0.057646, 0.019958, -0.090915, -0.41464", \
                        "0.076047, 0.074516, 0.070116, 0.057305, 0.019616, -0.091247, -0.41498", \
                        "0.075421, 0.073877, 0.069471, 0.056683, 0.018983, -0.091891, -0.41560", \
                        "0.074519, 0.072973, 0.068560, 0.055763, 0.018051, -0.092829, -0.41655", \
                        "0.073547, 0.071996, 0.067577, 0.054773, 0.017061, -0.093841, -0.41755", \
                        "0.072706, 0.071148, 0.066742, 0.053943, 0.016211, -0.094642, -0.41837", \
                        "0.071997, 0.070451, 0.066032, 0.053223, 0.015503, -0.095280, -0.41901");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26585, 0.28245, 0.31799, 0.37583, 0.48087, 0.77909, 1.6484", \
                        "0.27339, 0.28993, 0.32555, 0.38325, 0.48832, 0.78655, 1.6558", \
                        "0.29140, 0.30785, 0.34334, 0.40115, 0.50614, 0.80442, 1.6737", \
                        "0.33479, 0.35137, 0.38698, 0.44450, 0.54951, 0.84769, 1.7171", \
                        "0.44059, 0.45701, 0.49231, 0.54944, 0.65433, 0.95244, 1.8219", \
                        "0.70586, 0.72215, 0.75706, 0.81382, 0.91854, 1.2165, 2.0861", \
                        "1.3521, 1.3681, 1.4026, 1.4589, 1.5632, 1.8608, 2.7302");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.3130, 1.3199, 1.3355, 1.3662, 1.4246, 1.5490, 1.8740", \
                        "1.3174, 1.3244, 1.3400, 1.3707, 1.4292, 1.5536, 1.8787", \
                        "1.3300, 1.3370, 1.3525, 1.3833, 1.4417, 1.5660, 1.8911", \
                        "1.3660, 1.3730, 1.3885, 1.4191, 1.4775, 1.6018, 1.9270", \
                        "1.4640, 1.4710, 1.4864, 1.5171, 1.5752, 1.6990, 2.0241", \
                        "1.7064, 1.7133, 1.7288, 1.7594, 1.8176, 1.9418, 2.2663", \
                        "2.2805, 2.2875, 2.3030, 2.3337, 2.3920, 2.5169, 2.8412");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.085461, 0.093912, 0.10813, 0.12937, 0.24283, 0.66322, 1.9029", \
                        "0.085355, 0.093712, 0.10790, 0.12932, 0.24289, 0.66324, 1.9028", \
                        "0.085040, 0.093713, 0.10800, 0.12926, 0.24294, 0.66324, 1.9027", \
                        "0.085062, 0.093511, 0.10779, 0.12903, 0.24302, 0.66312, 1.9028", \
                        "0.083943, 0.092455, 0.10688, 0.12843, 0.24299, 0.66308, 1.9028", \
                        "0.082909, 0.091332, 0.10539, 0.12780, 0.24290, 0.66337, 1.9025", \
                        "0.081657, 0.089984, 0.10446, 0.12735, 0.24296, 0.66359, 1.9029");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033629, 0.037673, 0.047019, 0.067164, 0.11470, 0.24757, 0.65901", \
                        "0.033635, 0.037680, 0.047017, 0.067203, 0.11471, 0.24756, 0.65909", \
                        "0.033636, 0.037683, 0.047015, 0.067219, 0.11471, 0.24758, 0.65907", \
                        "0.033628, 0.037682, 0.046968, 0.067178, 0.11478, 0.24761, 0.65911", \
                        "0.033629, 0.037686, 0.046978, 0.067210, 0.11475, 0.24759, 0.65903", \
                        "0.033630, 0.037707, 0.047012, 0.067229, 0.11471, 0.24762, 0.65908", \
                        "0.033634, 0.037688, 0.046978, 0.067179, 0.11473, 0.24762, 0.65902");
                }
            }
        }
    }
}
