/* gatelabs standard cells at ss_n40C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.015217;
        leakage_power () {
            value : 0.015683;
            when : "!A";
        }
        leakage_power () {
            value : 0.014750;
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
            capacitance : 0.0036261;
            rise_capacitance : 0.0040457;
            fall_capacitance : 0.0032064;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12755;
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
                    values ("0.65316, 0.68144, 0.73344, 0.81399, 1.0145, 1.5973, 3.2949", \
                        "0.66008, 0.68894, 0.74037, 0.82093, 1.0212, 1.6041, 3.3016", \
                        "0.67694, 0.70489, 0.75683, 0.83731, 1.0376, 1.6206, 3.3180", \
                        "0.71856, 0.74695, 0.79850, 0.87889, 1.0792, 1.6621, 3.3600", \
                        "0.81921, 0.84749, 0.89863, 0.97905, 1.1791, 1.7618, 3.4598", \
                        "1.0628, 1.0899, 1.1402, 1.2201, 1.4205, 2.0037, 3.7018", \
                        "1.7002, 1.7273, 1.7768, 1.8567, 2.0564, 2.6392, 4.3382");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("21.625, 21.634, 21.656, 21.700, 21.775, 21.946, 22.350", \
                        "21.599, 21.611, 21.634, 21.676, 21.754, 21.922, 22.327", \
                        "21.556, 21.566, 21.589, 21.630, 21.710, 21.878, 22.282", \
                        "21.492, 21.502, 21.525, 21.568, 21.644, 21.814, 22.219", \
                        "21.458, 21.470, 21.492, 21.532, 21.613, 21.781, 22.187", \
                        "21.583, 21.594, 21.614, 21.658, 21.735, 21.904, 22.309", \
                        "22.088, 22.097, 22.121, 22.186, 22.260, 22.414, 22.815");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.16498, 0.16298, 0.15922, 0.19755, 0.44529, 1.2350, 3.5437", \
                        "0.16463, 0.16291, 0.15883, 0.19735, 0.44522, 1.2349, 3.5436", \
                        "0.16395, 0.16220, 0.15856, 0.19741, 0.44537, 1.2350, 3.5437", \
                        "0.16292, 0.16125, 0.15815, 0.19723, 0.44531, 1.2349, 3.5436", \
                        "0.16009, 0.15894, 0.15667, 0.19677, 0.44539, 1.2349, 3.5436", \
                        "0.15294, 0.15271, 0.15285, 0.19570, 0.44523, 1.2350, 3.5436", \
                        "0.14929, 0.15023, 0.15113, 0.19535, 0.44518, 1.2351, 3.5438");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052413, 0.057194, 0.069030, 0.095128, 0.15474, 0.31633, 0.81911", \
                        "0.052407, 0.057211, 0.069025, 0.095108, 0.15471, 0.31633, 0.81915", \
                        "0.052409, 0.057208, 0.068952, 0.095132, 0.15471, 0.31631, 0.81909", \
                        "0.052372, 0.057264, 0.069039, 0.095128, 0.15475, 0.31634, 0.81910", \
                        "0.052431, 0.057273, 0.069068, 0.095147, 0.15474, 0.31635, 0.81912", \
                        "0.052429, 0.057236, 0.069065, 0.095136, 0.15479, 0.31632, 0.81915", \
                        "0.052437, 0.057263, 0.068997, 0.095155, 0.15475, 0.31633, 0.81915");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.056295, 0.057000, 0.060033, 0.070108, 0.10043, 0.18862, 0.44467", \
                        "0.056138, 0.056884, 0.059879, 0.069962, 0.10027, 0.18846, 0.44451", \
                        "0.055834, 0.056546, 0.059586, 0.069668, 0.099970, 0.18817, 0.44421", \
                        "0.055428, 0.056168, 0.059200, 0.069291, 0.099595, 0.18778, 0.44386", \
                        "0.054892, 0.055669, 0.058716, 0.068823, 0.099105, 0.18728, 0.44338", \
                        "0.054640, 0.055448, 0.058547, 0.068666, 0.098934, 0.18714, 0.44328", \
                        "0.060707, 0.061532, 0.064643, 0.074755, 0.10492, 0.19305, 0.44930");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.31447, 0.31328, 0.30994, 0.29976, 0.26973, 0.18257, -0.073398", \
                        "0.31321, 0.31216, 0.30880, 0.29865, 0.26876, 0.18148, -0.074488", \
                        "0.31102, 0.30992, 0.30658, 0.29641, 0.26638, 0.17922, -0.076918", \
                        "0.30697, 0.30582, 0.30249, 0.29239, 0.26237, 0.17526, -0.080732", \
                        "0.30152, 0.30051, 0.29720, 0.28686, 0.25715, 0.16983, -0.086125", \
                        "0.29638, 0.29528, 0.29179, 0.28173, 0.25175, 0.16448, -0.091475", \
                        "0.29207, 0.29089, 0.28755, 0.27790, 0.24805, 0.16028, -0.095771");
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
                    values ("0.65316, 0.68144, 0.73344, 0.81399, 1.0145, 1.5973, 3.2949", \
                        "0.66008, 0.68894, 0.74037, 0.82093, 1.0212, 1.6041, 3.3016", \
                        "0.67694, 0.70489, 0.75683, 0.83731, 1.0376, 1.6206, 3.3180", \
                        "0.71856, 0.74695, 0.79850, 0.87889, 1.0792, 1.6621, 3.3600", \
                        "0.81921, 0.84749, 0.89863, 0.97905, 1.1791, 1.7618, 3.4598", \
                        "1.0628, 1.0899, 1.1402, 1.2201, 1.4205, 2.0037, 3.7018", \
                        "1.7002, 1.7273, 1.7768, 1.8567, 2.0564, 2.6392, 4.3382");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("21.625, 21.634, 21.656, 21.700, 21.775, 21.946, 22.350", \
                        "21.599, 21.611, 21.634, 21.676, 21.754, 21.922, 22.327", \
                        "21.556, 21.566, 21.589, 21.630, 21.710, 21.878, 22.282", \
                        "21.492, 21.502, 21.525, 21.568, 21.644, 21.814, 22.219", \
                        "21.458, 21.470, 21.492, 21.532, 21.613, 21.781, 22.187", \
                        "21.583, 21.594, 21.614, 21.658, 21.735, 21.904, 22.309", \
                        "22.088, 22.097, 22.121, 22.186, 22.260, 22.414, 22.815");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.16498, 0.16298, 0.15922, 0.19755, 0.44529, 1.2350, 3.5437", \
                        "0.16463, 0.16291, 0.15883, 0.19735, 0.44522, 1.2349, 3.5436", \
                        "0.16395, 0.16220, 0.15856, 0.19741, 0.44537, 1.2350, 3.5437", \
                        "0.16292, 0.16125, 0.15815, 0.19723, 0.44531, 1.2349, 3.5436", \
                        "0.16009, 0.15894, 0.15667, 0.19677, 0.44539, 1.2349, 3.5436", \
                        "0.15294, 0.15271, 0.15285, 0.19570, 0.44523, 1.2350, 3.5436", \
                        "0.14929, 0.15023, 0.15113, 0.19535, 0.44518, 1.2351, 3.5438");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052413, 0.057194, 0.069030, 0.095128, 0.15474, 0.31633, 0.81911", \
                        "0.052407, 0.057211, 0.069025, 0.095108, 0.15471, 0.31633, 0.81915", \
                        "0.052409, 0.057208, 0.068952, 0.095132, 0.15471, 0.31631, 0.81909", \
                        "0.052372, 0.057264, 0.069039, 0.095128, 0.15475, 0.31634, 0.81910", \
                        "0.052431, 0.057273, 0.069068, 0.095147, 0.15474, 0.31635, 0.81912", \
                        "0.052429, 0.057236, 0.069065, 0.095136, 0.15479, 0.31632, 0.81915", \
                        "0.052437, 0.057263, 0.068997, 0.095155, 0.15475, 0.31633, 0.81915");
                }
            }
        }
    }
}
