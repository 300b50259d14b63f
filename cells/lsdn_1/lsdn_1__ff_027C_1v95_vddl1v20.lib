/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v20") {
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
    operating_conditions ("ff_027C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.0038942;
        leakage_power () {
            value : 0.0032662;
            when : "!A";
        }
        leakage_power () {
            value : 0.0045222;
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
            capacitance : 0.0018961;
            rise_capacitance : 0.0018961;
            fall_capacitance : 0.0018961;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.055204;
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
                    values ("0.074534, 0.090231, 0.13054, 0.23698, 0.52102, 1.2797, 3.3059", \
                        "0.078123, 0.093898, 0.13455, 0.24120, 0.52532, 1.2841, 3.3102", \
                        "0.085637, 0.10136, 0.14236, 0.24939, 0.53370, 1.2924, 3.3186", \
                        "0.094269, 0.11036, 0.15146, 0.25874, 0.54331, 1.3021, 3.3283", \
                        "0.096429, 0.11238, 0.15383, 0.26227, 0.54706, 1.3061, 3.3323", \
                        "0.073798, 0.089757, 0.13093, 0.23896, 0.52539, 1.2846, 3.3110", \
                        "-0.030166, -0.013277, 0.028329, 0.13592, 0.42177, 1.1826, 3.2091");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14132, 0.15073, 0.17201, 0.22102, 0.34416, 0.67093, 1.5437", \
                        "0.14797, 0.15735, 0.17862, 0.22764, 0.35076, 0.67759, 1.5503", \
                        "0.16614, 0.17552, 0.19679, 0.24580, 0.36899, 0.69574, 1.5685", \
                        "0.21110, 0.22045, 0.24176, 0.29087, 0.41406, 0.74080, 1.6135", \
                        "0.31722, 0.32657, 0.34797, 0.39723, 0.52054, 0.84740, 1.7200", \
                        "0.56383, 0.57337, 0.59499, 0.64449, 0.76803, 1.0949, 1.9676", \
                        "1.0879, 1.0998, 1.1250, 1.1785, 1.3041, 1.6307, 2.5033");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052756, 0.074067, 0.13164, 0.28578, 0.69709, 1.7958, 4.7298", \
                        "0.052714, 0.073947, 0.13165, 0.28566, 0.69704, 1.7958, 4.7298", \
                        "0.052701, 0.074175, 0.13167, 0.28574, 0.69710, 1.7957, 4.7298", \
                        "0.053892, 0.075214, 0.13230, 0.28571, 0.69709, 1.7958, 4.7299", \
                        "0.054514, 0.075993, 0.13358, 0.28716, 0.69718, 1.7958, 4.7299", \
                        "0.057043, 0.077523, 0.13399, 0.28782, 0.69904, 1.7961, 4.7298", \
                        "0.065061, 0.083499, 0.13686, 0.28839, 0.69985, 1.7980, 4.7301");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034669, 0.043246, 0.065311, 0.12411, 0.28751, 0.73287, 1.9246", \
                        "0.034665, 0.043252, 0.065322, 0.12415, 0.28751, 0.73288, 1.9246", \
                        "0.034692, 0.043256, 0.065312, 0.12415, 0.28752, 0.73280, 1.9247", \
                        "0.034728, 0.043329, 0.065345, 0.12414, 0.28750, 0.73289, 1.9246", \
                        "0.034900, 0.043437, 0.065412, 0.12411, 0.28747, 0.73276, 1.9246", \
                        "0.036145, 0.044427, 0.066082, 0.12436, 0.28749, 0.73287, 1.9247", \
                        "0.049346, 0.057677, 0.077939, 0.13316, 0.29085, 0.73298, 1.9247");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0022427, 0.0028641, 0.0044816, 0.0087626, 0.020203, 0.050762, 0.13190", \
                        "0.0021912, 0.0028179, 0.0044505, 0.0087431, 0.020188, 0.050746, 0.13188", \
                        "0.0021207, 0.0027499, 0.0043938, 0.0087036, 0.020156, 0.050715, 0.13186", \
                        "0.0020318, 0.0026592, 0.0043059, 0.0086306, 0.020096, 0.050661, 0.13182", \
                        "0.0019246, 0.0025483, 0.0041928, 0.0085252, 0.020008, 0.050584, 0.13178", \
                        "0.0018194, 0.0024407, 0.0040796, 0.0084126, 0.019907, 0.050501, 0.13179", \
                        "0.0017403, 0.0023571, 0.0039931, 0.0083233, 0.019819, 0.050429, 0.13187");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0058051, 0.0052415, 0.0036748, -0.00059893, -0.012051, -0.042631, -0.12428", \
                        "0.0057073, 0.0051431, 0.0035763, -0.00069554, -0.012147, -0.042726, -0.12437", \
                        "0.0056156, 0.0050503, 0.0034841, -0.00078558, -0.012236, -0.042815, -0.12446", \
                        "0.0055423, 0.0049753, 0.0034113, -0.00085245, -0.012299, -0.042878, -0.12453", \
                        "0.0054661, 0.0048969, 0.0033379, -0.00091193, -0.012348, -0.042920, -0.12456", \
                        "0.0053832, 0.0048121, 0.0032559, -0.00097747, -0.012391, -0.042954, -0.12459", \
                        "0.0053166, 0.0047417, 0.0031830, -0.0010441, -0.012440, -0.042985, -0.12462");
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
                    values ("0.074534, 0.090231, 0.13054, 0.23698, 0.52102, 1.2797, 3.3059", \
                        "0.078123, 0.093898, 0.13455, 0.24120, 0.52532, 1.2841, 3.3102", \
                        "0.085637, 0.10136, 0.14236, 0.24939, 0.53370, 1.2924, 3.3186", \
                        "0.094269, 0.11036, 0.15146, 0.25874, 0.54331, 1.3021, 3.3283", \
                        "0.096429, 0.11238, 0.15383, 0.26227, 0.54706, 1.3061, 3.3323", \
                        "0.073798, 0.089757, 0.13093, 0.23896, 0.52539, 1.2846, 3.3110", \
                        "-0.030166, -0.013277, 0.028329, 0.13592, 0.42177, 1.1826, 3.2091");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14132, 0.15073, 0.17201, 0.22102, 0.34416, 0.67093, 1.5437", \
                        "0.14797, 0.15735, 0.17862, 0.22764, 0.35076, 0.67759, 1.5503", \
                        "0.16614, 0.17552, 0.19679, 0.24580, 0.36899, 0.69574, 1.5685", \
                        "0.21110, 0.22045, 0.24176, 0.29087, 0.41406, 0.74080, 1.6135", \
                        "0.31722, 0.32657, 0.34797, 0.39723, 0.52054, 0.84740, 1.7200", \
                        "0.56383, 0.57337, 0.59499, 0.64449, 0.76803, 1.0949, 1.9676", \
                        "1.0879, 1.0998, 1.1250, 1.1785, 1.3041, 1.6307, 2.5033");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052756, 0.074067, 0.13164, 0.28578, 0.69709, 1.7958, 4.7298", \
                        "0.052714, 0.073947, 0.13165, 0.28566, 0.69704, 1.7958, 4.7298", \
                        "0.052701, 0.074175, 0.13167, 0.28574, 0.69710, 1.7957, 4.7298", \
                        "0.053892, 0.075214, 0.13230, 0.28571, 0.69709, 1.7958, 4.7299", \
                        "0.054514, 0.075993, 0.13358, 0.28716, 0.69718, 1.7958, 4.7299", \
                        "0.057043, 0.077523, 0.13399, 0.28782, 0.69904, 1.7961, 4.7298", \
                        "0.065061, 0.083499, 0.13686, 0.28839, 0.69985, 1.7980, 4.7301");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034669, 0.043246, 0.065311, 0.12411, 0.28751, 0.73287, 1.9246", \
                        "0.034665, 0.043252, 0.065322, 0.12415, 0.28751, 0.73288, 1.9246", \
                        "0.034692, 0.043256, 0.065312, 0.12415, 0.28752, 0.73280, 1.9247", \
                        "0.034728, 0.043329, 0.065345, 0.12414, 0.28750, 0.73289, 1.9246", \
                        "0.034900, 0.043437, 0.065412, 0.12411, 0.28747, 0.73276, 1.9246", \
                        "0.036145, 0.044427, 0.066082, 0.12436, 0.28749, 0.73287, 1.9247", \
                        "0.049346, 0.057677, 0.077939, 0.13316, 0.29085, 0.73298, 1.9247");
                }
            }
        }
    }
}
