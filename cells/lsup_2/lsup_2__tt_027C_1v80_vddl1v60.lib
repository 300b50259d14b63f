/* gatelabs standard cells at tt_027C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v60") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.026541;
        leakage_power () {
            value : 0.028764;
            when : "!A";
        }
        leakage_power () {
            value : 0.024318;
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
            capacitance : 0.0046995;
            rise_capacitance : 0.0046993;
            fall_capacitance : 0.0046996;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.21254;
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
                    values ("0.058176, 0.064240, 0.080232, 0.12141, 0.23406, 0.55837, 1.5014", \
                        "0.063827, 0.069886, 0.085820, 0.12701, 0.23967, 0.56398, 1.5070", \
                        "0.077229, 0.083190, 0.098973, 0.14011, 0.25296, 0.57741, 1.5206", \
                        "0.10626, 0.11222, 0.12788, 0.16888, 0.28195, 0.60674, 1.5500", \
                        "0.15785, 0.16429, 0.18058, 0.22187, 0.33493, 0.65991, 1.6035", \
                        "0.25002, 0.25792, 0.27598, 0.31794, 0.43080, 0.75604, 1.6998", \
                        "0.42242, 0.43282, 0.45542, 0.49973, 0.61190, 0.93675, 1.8809");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.29120, 0.29804, 0.31375, 0.34563, 0.40811, 0.54535, 0.90844", \
                        "0.29346, 0.30034, 0.31604, 0.34792, 0.41040, 0.54765, 0.91083", \
                        "0.30435, 0.31117, 0.32686, 0.35870, 0.42115, 0.55839, 0.92141", \
                        "0.33676, 0.34357, 0.35923, 0.39102, 0.45346, 0.59070, 0.95371", \
                        "0.41130, 0.41811, 0.43376, 0.46554, 0.52794, 0.66521, 1.0284", \
                        "0.54417, 0.55101, 0.56669, 0.59848, 0.66084, 0.79806, 1.1611", \
                        "0.76969, 0.77654, 0.79222, 0.82412, 0.88673, 1.0243, 1.3883");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024131, 0.030689, 0.049550, 0.10357, 0.26302, 0.73181, 2.0981", \
                        "0.024121, 0.030760, 0.049593, 0.10354, 0.26320, 0.73193, 2.0979", \
                        "0.024138, 0.030718, 0.049565, 0.10348, 0.26314, 0.73193, 2.0982", \
                        "0.025142, 0.031503, 0.049925, 0.10358, 0.26331, 0.73202, 2.0980", \
                        "0.029529, 0.035297, 0.052566, 0.10476, 0.26342, 0.73211, 2.0980", \
                        "0.039802, 0.044704, 0.059180, 0.10712, 0.26422, 0.73245, 2.0980", \
                        "0.055585, 0.060679, 0.072600, 0.11278, 0.26492, 0.73297, 2.0983");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037567, 0.041553, 0.051149, 0.073221, 0.12866, 0.28686, 0.77200", \
                        "0.037568, 0.041546, 0.051113, 0.073228, 0.12858, 0.28689, 0.77235", \
                        "0.037559, 0.041519, 0.051112, 0.073219, 0.12859, 0.28680, 0.77198", \
                        "0.037544, 0.041508, 0.051132, 0.073213, 0.12865, 0.28695, 0.77188", \
                        "0.037535, 0.041520, 0.051102, 0.073197, 0.12867, 0.28687, 0.77168", \
                        "0.037760, 0.041754, 0.051260, 0.073230, 0.12864, 0.28685, 0.77190", \
                        "0.037731, 0.041735, 0.051314, 0.073509, 0.12910, 0.28781, 0.77266");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027636, 0.029338, 0.034165, 0.047711, 0.086163, 0.19757, 0.52153", \
                        "0.027597, 0.029290, 0.034103, 0.047647, 0.086120, 0.19753, 0.52149", \
                        "0.027720, 0.029373, 0.034133, 0.047665, 0.086210, 0.19767, 0.52166", \
                        "0.028699, 0.030331, 0.035018, 0.048514, 0.087149, 0.19870, 0.52275", \
                        "0.031696, 0.033262, 0.037859, 0.051254, 0.089878, 0.20154, 0.52568", \
                        "0.038651, 0.040134, 0.044594, 0.057817, 0.096332, 0.20803, 0.53230", \
                        "0.053571, 0.054954, 0.059248, 0.072224, 0.11050, 0.22207, 0.54643");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.044416, 0.042889, 0.038512, 0.025793, -0.011885, -0.12286, -0.44669", \
                        "0.043611, 0.042081, 0.037713, 0.024988, -0.012701, -0.12367, -0.44749", \
                        "0.042763, 0.041226, 0.036847, 0.024115, -0.013584, -0.12455, -0.44837", \
                        "0.042087, 0.040551, 0.036172, 0.023431, -0.014279, -0.12524, -0.44906", \
                        "0.042230, 0.040691, 0.036310, 0.023568, -0.014150, -0.12511, -0.44892", \
                        "0.043208, 0.041671, 0.037288, 0.024539, -0.013190, -0.12414, -0.44794", \
                        "0.045529, 0.043995, 0.039602, 0.026841, -0.010882, -0.12184, -0.44564");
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
                    values ("0.058176, 0.064240, 0.080232, 0.12141, 0.23406, 0.55837, 1.5014", \
                        "0.063827, 0.069886, 0.085820, 0.12701, 0.23967, 0.56398, 1.5070", \
                        "0.077229, 0.083190, 0.098973, 0.14011, 0.25296, 0.57741, 1.5206", \
                        "0.10626, 0.11222, 0.12788, 0.16888, 0.28195, 0.60674, 1.5500", \
                        "0.15785, 0.16429, 0.18058, 0.22187, 0.33493, 0.65991, 1.6035", \
                        "0.25002, 0.25792, 0.27598, 0.31794, 0.43080, 0.75604, 1.6998", \
                        "0.42242, 0.43282, 0.45542, 0.49973, 0.61190, 0.93675, 1.8809");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.29120, 0.29804, 0.31375, 0.34563, 0.40811, 0.54535, 0.90844", \
                        "0.29346, 0.30034, 0.31604, 0.34792, 0.41040, 0.54765, 0.91083", \
                        "0.30435, 0.31117, 0.32686, 0.35870, 0.42115, 0.55839, 0.92141", \
                        "0.33676, 0.34357, 0.35923, 0.39102, 0.45346, 0.59070, 0.95371", \
                        "0.41130, 0.41811, 0.43376, 0.46554, 0.52794, 0.66521, 1.0284", \
                        "0.54417, 0.55101, 0.56669, 0.59848, 0.66084, 0.79806, 1.1611", \
                        "0.76969, 0.77654, 0.79222, 0.82412, 0.88673, 1.0243, 1.3883");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024131, 0.030689, 0.049550, 0.10357, 0.26302, 0.73181, 2.0981", \
                        "0.024121, 0.030760, 0.049593, 0.10354, 0.26320, 0.73193, 2.0979", \
                        "0.024138, 0.030718, 0.049565, 0.10348, 0.26314, 0.73193, 2.0982", \
                        "0.025142, 0.031503, 0.049925, 0.10358, 0.26331, 0.73202, 2.0980", \
                        "0.029529, 0.035297, 0.052566, 0.10476, 0.26342, 0.73211, 2.0980", \
                        "0.039802, 0.044704, 0.059180, 0.10712, 0.26422, 0.73245, 2.0980", \
                        "0.055585, 0.060679, 0.072600, 0.11278, 0.26492, 0.73297, 2.0983");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037567, 0.041553, 0.051149, 0.073221, 0.12866, 0.28686, 0.77200", \
                        "0.037568, 0.041546, 0.051113, 0.073228, 0.12858, 0.28689, 0.77235", \
                        "0.037559, 0.041519, 0.051112, 0.073219, 0.12859, 0.28680, 0.77198", \
                        "0.037544, 0.041508, 0.051132, 0.073213, 0.12865, 0.28695, 0.77188", \
                        "0.037535, 0.041520, 0.051102, 0.073197, 0.12867, 0.28687, 0.77168", \
                        "0.037760, 0.041754, 0.051260, 0.073230, 0.12864, 0.28685, 0.77190", \
                        "0.037731, 0.041735, 0.051314, 0.073509, 0.12910, 0.28781, 0.77266");
                }
            }
        }
    }
}
