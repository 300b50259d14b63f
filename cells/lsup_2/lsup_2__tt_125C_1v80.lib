/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80") {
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
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.34775;
        leakage_power () {
            value : 0.35115;
            when : "!A";
        }
        leakage_power () {
            value : 0.34434;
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
            capacitance : 0.0048459;
            rise_capacitance : 0.0048463;
            fall_capacitance : 0.0048456;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.26017;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.044965, 0.049934, 0.063216, 0.098149, 0.19256, 0.46300, 1.2490", \
                        "0.049823, 0.054757, 0.067965, 0.10287, 0.19736, 0.46785, 1.2539", \
                        "0.061036, 0.065863, 0.078873, 0.11369, 0.20831, 0.47896, 1.2653", \
                        "0.080599, 0.085692, 0.098952, 0.13365, 0.22829, 0.49925, 1.2856", \
                        "0.10781, 0.11382, 0.12824, 0.16358, 0.25832, 0.52939, 1.3158", \
                        "0.14291, 0.15096, 0.16886, 0.20631, 0.30056, 0.57156, 1.3582", \
                        "0.18752, 0.19779, 0.22086, 0.26396, 0.35766, 0.62716, 1.4139");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.24909, 0.25570, 0.27115, 0.30336, 0.36720, 0.50679, 0.87748", \
                        "0.24947, 0.25606, 0.27150, 0.30366, 0.36750, 0.50712, 0.87782", \
                        "0.25747, 0.26405, 0.27944, 0.31158, 0.37537, 0.51497, 0.88559", \
                        "0.28126, 0.28786, 0.30326, 0.33535, 0.39913, 0.53872, 0.90945", \
                        "0.32158, 0.32816, 0.34355, 0.37564, 0.43940, 0.57901, 0.94978", \
                        "0.38196, 0.38857, 0.40406, 0.43637, 0.50058, 0.64085, 1.0117", \
                        "0.48750, 0.49419, 0.50979, 0.54226, 0.60673, 0.74733, 1.1195");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018155, 0.023691, 0.039782, 0.085650, 0.21903, 0.61040, 1.7530", \
                        "0.018184, 0.023718, 0.039804, 0.085653, 0.21888, 0.61046, 1.7530", \
                        "0.018401, 0.023890, 0.039872, 0.085631, 0.21868, 0.61050, 1.7528", \
                        "0.020824, 0.026044, 0.041288, 0.085959, 0.21867, 0.61054, 1.7526", \
                        "0.026705, 0.031543, 0.045493, 0.088131, 0.21949, 0.61039, 1.7528", \
                        "0.037524, 0.043113, 0.056059, 0.093220, 0.22038, 0.61100, 1.7532", \
                        "0.053281, 0.060124, 0.074514, 0.10521, 0.22250, 0.61146, 1.7535");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033393, 0.037696, 0.048030, 0.071424, 0.12685, 0.28297, 0.76606", \
                        "0.033404, 0.037739, 0.048048, 0.071405, 0.12683, 0.28301, 0.76609", \
                        "0.033386, 0.037741, 0.048057, 0.071443, 0.12682, 0.28301, 0.76598", \
                        "0.033390, 0.037699, 0.048071, 0.071465, 0.12688, 0.28296, 0.76608", \
                        "0.033407, 0.037741, 0.048064, 0.071451, 0.12684, 0.28299, 0.76605", \
                        "0.033761, 0.038090, 0.048525, 0.072076, 0.12786, 0.28374, 0.76598", \
                        "0.034178, 0.038536, 0.048991, 0.072577, 0.12823, 0.28458, 0.76800");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031385, 0.033044, 0.037958, 0.051584, 0.090133, 0.20157, 0.52555", \
                        "0.031254, 0.032960, 0.037818, 0.051438, 0.090048, 0.20148, 0.52547", \
                        "0.031346, 0.033025, 0.037762, 0.051366, 0.090057, 0.20158, 0.52557", \
                        "0.032602, 0.034173, 0.038802, 0.052285, 0.091007, 0.20264, 0.52674", \
                        "0.036402, 0.037894, 0.042352, 0.055605, 0.094229, 0.20596, 0.53013", \
                        "0.045591, 0.046943, 0.051159, 0.064085, 0.10240, 0.21402, 0.53833", \
                        "0.066086, 0.067258, 0.071138, 0.083566, 0.12126, 0.23242, 0.55670");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054102, 0.052376, 0.047665, 0.034631, -0.0031701, -0.11413, -0.43800", \
                        "0.052868, 0.051145, 0.046416, 0.033370, -0.0044521, -0.11544, -0.43927", \
                        "0.051789, 0.050051, 0.045329, 0.032268, -0.0055528, -0.11656, -0.44041", \
                        "0.051548, 0.049808, 0.045079, 0.032013, -0.0058433, -0.11684, -0.44063", \
                        "0.052476, 0.050747, 0.046016, 0.032940, -0.0049242, -0.11589, -0.43972", \
                        "0.055220, 0.053473, 0.048735, 0.035636, -0.0022438, -0.11323, -0.43699", \
                        "0.063140, 0.061393, 0.056635, 0.043508, 0.0056153, -0.10537, -0.42916");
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
                    values ("0.044965, 0.049934, 0.063216, 0.098149, 0.19256, 0.46300, 1.2490", \
                        "0.049823, 0.054757, 0.067965, 0.10287, 0.19736, 0.46785, 1.2539", \
                        "0.061036, 0.065863, 0.078873, 0.11369, 0.20831, 0.47896, 1.2653", \
                        "0.080599, 0.085692, 0.098952, 0.13365, 0.22829, 0.49925, 1.2856", \
                        "0.10781, 0.11382, 0.12824, 0.16358, 0.25832, 0.52939, 1.3158", \
                        "0.14291, 0.15096, 0.16886, 0.20631, 0.30056, 0.57156, 1.3582", \
                        "0.18752, 0.19779, 0.22086, 0.26396, 0.35766, 0.62716, 1.4139");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.24909, 0.25570, 0.27115, 0.30336, 0.36720, 0.50679, 0.87748", \
                        "0.24947, 0.25606, 0.27150, 0.30366, 0.36750, 0.50712, 0.87782", \
                        "0.25747, 0.26405, 0.27944, 0.31158, 0.37537, 0.51497, 0.88559", \
                        "0.28126, 0.28786, 0.30326, 0.33535, 0.39913, 0.53872, 0.90945", \
                        "0.32158, 0.32816, 0.34355, 0.37564, 0.43940, 0.57901, 0.94978", \
                        "0.38196, 0.38857, 0.40406, 0.43637, 0.50058, 0.64085, 1.0117", \
                        "0.48750, 0.49419, 0.50979, 0.54226, 0.60673, 0.74733, 1.1195");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018155, 0.023691, 0.039782, 0.085650, 0.21903, 0.61040, 1.7530", \
                        "0.018184, 0.023718, 0.039804, 0.085653, 0.21888, 0.61046, 1.7530", \
                        "0.018401, 0.023890, 0.039872, 0.085631, 0.21868, 0.61050, 1.7528", \
                        "0.020824, 0.026044, 0.041288, 0.085959, 0.21867, 0.61054, 1.7526", \
                        "0.026705, 0.031543, 0.045493, 0.088131, 0.21949, 0.61039, 1.7528", \
                        "0.037524, 0.043113, 0.056059, 0.093220, 0.22038, 0.61100, 1.7532", \
                        "0.053281, 0.060124, 0.074514, 0.10521, 0.22250, 0.61146, 1.7535");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033393, 0.037696, 0.048030, 0.071424, 0.12685, 0.28297, 0.76606", \
                        "0.033404, 0.037739, 0.048048, 0.071405, 0.12683, 0.28301, 0.76609", \
                        "0.033386, 0.037741, 0.048057, 0.071443, 0.12682, 0.28301, 0.76598", \
                        "0.033390, 0.037699, 0.048071, 0.071465, 0.12688, 0.28296, 0.76608", \
                        "0.033407, 0.037741, 0.048064, 0.071451, 0.12684, 0.28299, 0.76605", \
                        "0.033761, 0.038090, 0.048525, 0.072076, 0.12786, 0.28374, 0.76598", \
                        "0.034178, 0.038536, 0.048991, 0.072577, 0.12823, 0.28458, 0.76800");
                }
            }
        }
    }
}
