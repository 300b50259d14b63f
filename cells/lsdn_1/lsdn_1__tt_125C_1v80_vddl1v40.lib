/* gatelabs standard cells at tt_125C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v40") {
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
    operating_conditions ("tt_125C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.060240;
        leakage_power () {
            value : 0.076932;
            when : "!A";
        }
        leakage_power () {
            value : 0.043548;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0020201;
            rise_capacitance : 0.0020209;
            fall_capacitance : 0.0020193;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.099996;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068275, 0.077970, 0.10200, 0.16379, 0.32753, 0.76429, 1.9305", \
                        "0.072552, 0.082227, 0.10633, 0.16819, 0.33193, 0.76867, 1.9349", \
                        "0.082514, 0.092152, 0.11630, 0.17839, 0.34226, 0.77900, 1.9453", \
                        "0.10071, 0.11063, 0.13497, 0.19729, 0.36133, 0.79827, 1.9645", \
                        "0.12074, 0.13108, 0.15605, 0.21931, 0.38396, 0.82097, 1.9873", \
                        "0.13099, 0.14254, 0.16872, 0.23206, 0.39751, 0.83541, 2.0017", \
                        "0.090544, 0.10559, 0.13596, 0.20127, 0.36638, 0.80474, 1.9720");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10200, 0.11127, 0.13239, 0.18196, 0.30899, 0.64679, 1.5484", \
                        "0.10796, 0.11721, 0.13836, 0.18793, 0.31496, 0.65272, 1.5543", \
                        "0.12330, 0.13253, 0.15365, 0.20327, 0.33034, 0.66810, 1.5697", \
                        "0.16095, 0.17012, 0.19122, 0.24098, 0.36822, 0.70610, 1.6078", \
                        "0.24765, 0.25699, 0.27833, 0.32840, 0.45591, 0.79393, 1.6957", \
                        "0.41188, 0.42280, 0.44662, 0.49937, 0.62821, 0.96631, 1.8681", \
                        "0.71101, 0.72505, 0.75382, 0.81156, 0.94289, 1.2832, 2.1846");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030527, 0.042312, 0.074758, 0.16241, 0.39706, 1.0238, 2.6974", \
                        "0.030462, 0.042367, 0.074778, 0.16243, 0.39703, 1.0238, 2.6971", \
                        "0.030563, 0.042402, 0.074731, 0.16246, 0.39694, 1.0237, 2.6971", \
                        "0.032142, 0.043621, 0.075326, 0.16223, 0.39707, 1.0235, 2.6974", \
                        "0.035087, 0.046271, 0.077391, 0.16417, 0.39760, 1.0238, 2.6973", \
                        "0.042216, 0.052283, 0.081119, 0.16552, 0.39958, 1.0248, 2.6972", \
                        "0.059426, 0.068277, 0.093181, 0.17021, 0.40021, 1.0265, 2.6987");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027487, 0.036045, 0.058530, 0.11968, 0.28776, 0.74103, 1.9513", \
                        "0.027451, 0.036074, 0.058553, 0.11969, 0.28776, 0.74087, 1.9511", \
                        "0.027544, 0.036076, 0.058542, 0.11969, 0.28775, 0.74089, 1.9514", \
                        "0.027671, 0.036215, 0.058675, 0.11969, 0.28772, 0.74082, 1.9515", \
                        "0.029232, 0.037523, 0.059442, 0.11992, 0.28779, 0.74079, 1.9515", \
                        "0.037059, 0.045338, 0.066748, 0.12524, 0.28950, 0.74089, 1.9516", \
                        "0.053253, 0.061557, 0.081746, 0.13568, 0.29507, 0.74400, 1.9517");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0039608, 0.0048464, 0.0071039, 0.012974, 0.028559, 0.070180, 0.18130", \
                        "0.0038732, 0.0047641, 0.0070195, 0.012897, 0.028489, 0.070090, 0.18123", \
                        "0.0036976, 0.0045816, 0.0068451, 0.012746, 0.028353, 0.069972, 0.18113", \
                        "0.0034751, 0.0043437, 0.0066150, 0.012538, 0.028177, 0.069794, 0.18093", \
                        "0.0032954, 0.0041562, 0.0064131, 0.012341, 0.028003, 0.069660, 0.18079", \
                        "0.0032394, 0.0040882, 0.0063324, 0.012257, 0.027923, 0.069604, 0.18075", \
                        "0.0034313, 0.0042678, 0.0064953, 0.012399, 0.028069, 0.069771, 0.18095");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0080463, 0.0073180, 0.0052473, -0.00049541, -0.016051, -0.057654, -0.16877", \
                        "0.0078946, 0.0071670, 0.0051045, -0.00064367, -0.016174, -0.057802, -0.16893", \
                        "0.0077188, 0.0069860, 0.0049212, -0.00082120, -0.016356, -0.057974, -0.16910", \
                        "0.0075521, 0.0068007, 0.0047348, -0.00098474, -0.016512, -0.058126, -0.16923", \
                        "0.0073911, 0.0066375, 0.0045656, -0.0011454, -0.016628, -0.058187, -0.16931", \
                        "0.0073498, 0.0065796, 0.0044902, -0.0012087, -0.016663, -0.058196, -0.16929", \
                        "0.0075596, 0.0067672, 0.0046526, -0.0010655, -0.016503, -0.058006, -0.16907");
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
                    values ("0.068275, 0.077970, 0.10200, 0.16379, 0.32753, 0.76429, 1.9305", \
                        "0.072552, 0.082227, 0.10633, 0.16819, 0.33193, 0.76867, 1.9349", \
                        "0.082514, 0.092152, 0.11630, 0.17839, 0.34226, 0.77900, 1.9453", \
                        "0.10071, 0.11063, 0.13497, 0.19729, 0.36133, 0.79827, 1.9645", \
                        "0.12074, 0.13108, 0.15605, 0.21931, 0.38396, 0.82097, 1.9873", \
                        "0.13099, 0.14254, 0.16872, 0.23206, 0.39751, 0.83541, 2.0017", \
                        "0.090544, 0.10559, 0.13596, 0.20127, 0.36638, 0.80474, 1.9720");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10200, 0.11127, 0.13239, 0.18196, 0.30899, 0.64679, 1.5484", \
                        "0.10796, 0.11721, 0.13836, 0.18793, 0.31496, 0.65272, 1.5543", \
                        "0.12330, 0.13253, 0.15365, 0.20327, 0.33034, 0.66810, 1.5697", \
                        "0.16095, 0.17012, 0.19122, 0.24098, 0.36822, 0.70610, 1.6078", \
                        "0.24765, 0.25699, 0.27833, 0.32840, 0.45591, 0.79393, 1.6957", \
                        "0.41188, 0.42280, 0.44662, 0.49937, 0.62821, 0.96631, 1.8681", \
                        "0.71101, 0.72505, 0.75382, 0.81156, 0.94289, 1.2832, 2.1846");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030527, 0.042312, 0.074758, 0.16241, 0.39706, 1.0238, 2.6974", \
                        "0.030462, 0.042367, 0.074778, 0.16243, 0.39703, 1.0238, 2.6971", \
                        "0.030563, 0.042402, 0.074731, 0.16246, 0.39694, 1.0237, 2.6971", \
                        "0.032142, 0.043621, 0.075326, 0.16223, 0.39707, 1.0235, 2.6974", \
                        "0.035087, 0.046271, 0.077391, 0.16417, 0.39760, 1.0238, 2.6973", \
                        "0.042216, 0.052283, 0.081119, 0.16552, 0.39958, 1.0248, 2.6972", \
                        "0.059426, 0.068277, 0.093181, 0.17021, 0.40021, 1.0265, 2.6987");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027487, 0.036045, 0.058530, 0.11968, 0.28776, 0.74103, 1.9513", \
                        "0.027451, 0.036074, 0.058553, 0.11969, 0.28776, 0.74087, 1.9511", \
                        "0.027544, 0.036076, 0.058542, 0.11969, 0.28775, 0.74089, 1.9514", \
                        "0.027671, 0.036215, 0.058675, 0.11969, 0.28772, 0.74082, 1.9515", \
                        "0.029232, 0.037523, 0.059442, 0.11992, 0.28779, 0.74079, 1.9515", \
                        "0.037059, 0.045338, 0.066748, 0.12524, 0.28950, 0.74089, 1.9516", \
                        "0.053253, 0.061557, 0.081746, 0.13568, 0.29507, 0.74400, 1.9517");
                }
            }
        }
    }
}
