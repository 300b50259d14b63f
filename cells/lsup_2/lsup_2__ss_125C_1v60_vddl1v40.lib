/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.12204;
        leakage_power () {
            value : 0.11236;
            when : "!A";
        }
        leakage_power () {
            value : 0.13172;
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
            capacitance : 0.0045522;
            rise_capacitance : 0.0045523;
            fall_capacitance : 0.0045522;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.17894;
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
                    values ("0.080328, 0.088023, 0.10833, 0.16088, 0.30112, 0.70223, 1.8678", \
                        "0.086482, 0.094164, 0.11446, 0.16700, 0.30734, 0.70840, 1.8740", \
                        "0.10102, 0.10868, 0.12885, 0.18131, 0.32174, 0.72291, 1.8885", \
                        "0.13543, 0.14295, 0.16288, 0.21511, 0.35571, 0.75716, 1.9230", \
                        "0.20783, 0.21589, 0.23634, 0.28843, 0.42900, 0.83081, 1.9969", \
                        "0.34268, 0.35266, 0.37589, 0.42998, 0.57074, 0.97258, 2.1390", \
                        "0.60902, 0.62340, 0.65350, 0.71222, 0.85312, 1.2549, 2.4213");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46558, 0.47633, 0.50037, 0.54789, 0.63893, 0.83354, 1.3407", \
                        "0.46746, 0.47820, 0.50221, 0.54977, 0.64082, 0.83545, 1.3427", \
                        "0.47685, 0.48756, 0.51153, 0.55907, 0.65011, 0.84472, 1.3520", \
                        "0.50763, 0.51829, 0.54226, 0.58972, 0.68069, 0.87538, 1.3826", \
                        "0.58785, 0.59856, 0.62250, 0.66993, 0.76087, 0.95547, 1.4628", \
                        "0.75057, 0.76123, 0.78517, 0.83261, 0.92350, 1.1180, 1.6253", \
                        "1.0248, 1.0356, 1.0596, 1.1073, 1.1986, 1.3936, 1.9007");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028695, 0.036818, 0.060239, 0.12616, 0.31813, 0.88463, 2.5384", \
                        "0.028707, 0.036864, 0.060278, 0.12612, 0.31805, 0.88461, 2.5382", \
                        "0.028790, 0.036833, 0.060209, 0.12610, 0.31797, 0.88450, 2.5383", \
                        "0.028942, 0.037002, 0.060337, 0.12591, 0.31813, 0.88467, 2.5385", \
                        "0.032997, 0.040541, 0.062352, 0.12635, 0.31817, 0.88452, 2.5384", \
                        "0.045394, 0.052110, 0.071394, 0.13086, 0.31886, 0.88463, 2.5386", \
                        "0.069007, 0.075624, 0.091129, 0.14086, 0.32108, 0.88533, 2.5386");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052546, 0.058415, 0.072701, 0.10421, 0.18011, 0.39231, 1.0475", \
                        "0.052534, 0.058520, 0.072681, 0.10422, 0.18014, 0.39229, 1.0474", \
                        "0.052520, 0.058530, 0.072665, 0.10428, 0.18016, 0.39229, 1.0472", \
                        "0.052526, 0.058489, 0.072690, 0.10422, 0.18013, 0.39229, 1.0471", \
                        "0.052537, 0.058539, 0.072668, 0.10424, 0.18015, 0.39229, 1.0472", \
                        "0.052534, 0.058484, 0.072695, 0.10424, 0.18019, 0.39232, 1.0471", \
                        "0.052793, 0.058909, 0.072990, 0.10484, 0.18099, 0.39294, 1.0475");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025591, 0.026923, 0.030732, 0.041464, 0.071908, 0.15995, 0.41593", \
                        "0.025545, 0.026878, 0.030673, 0.041404, 0.071859, 0.15990, 0.41588", \
                        "0.025520, 0.026844, 0.030621, 0.041335, 0.071811, 0.15986, 0.41584", \
                        "0.025697, 0.026992, 0.030715, 0.041392, 0.071918, 0.16006, 0.41610", \
                        "0.027323, 0.028584, 0.032235, 0.042853, 0.073388, 0.16163, 0.41772", \
                        "0.031829, 0.033017, 0.036559, 0.047048, 0.077511, 0.16580, 0.42199", \
                        "0.042348, 0.043429, 0.046802, 0.057064, 0.087366, 0.17557, 0.43186");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037965, 0.036772, 0.033323, 0.023276, -0.0064381, -0.094036, -0.34988", \
                        "0.037428, 0.036211, 0.032767, 0.022733, -0.0069912, -0.094591, -0.35042", \
                        "0.036709, 0.035504, 0.032038, 0.021988, -0.0077597, -0.095334, -0.35116", \
                        "0.036031, 0.034822, 0.031347, 0.021298, -0.0084337, -0.096026, -0.35186", \
                        "0.035610, 0.034401, 0.030929, 0.020862, -0.0088725, -0.096478, -0.35230", \
                        "0.036101, 0.034889, 0.031415, 0.021344, -0.0083991, -0.095999, -0.35183", \
                        "0.037548, 0.036339, 0.032870, 0.022799, -0.0069497, -0.094557, -0.35037");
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
                    values ("0.080328, 0.088023, 0.10833, 0.16088, 0.30112, 0.70223, 1.8678", \
                        "0.086482, 0.094164, 0.11446, 0.16700, 0.30734, 0.70840, 1.8740", \
                        "0.10102, 0.10868, 0.12885, 0.18131, 0.32174, 0.72291, 1.8885", \
                        "0.13543, 0.14295, 0.16288, 0.21511, 0.35571, 0.75716, 1.9230", \
                        "0.20783, 0.21589, 0.23634, 0.28843, 0.42900, 0.83081, 1.9969", \
                        "0.34268, 0.35266, 0.37589, 0.42998, 0.57074, 0.97258, 2.1390", \
                        "0.60902, 0.62340, 0.65350, 0.71222, 0.85312, 1.2549, 2.4213");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46558, 0.47633, 0.50037, 0.54789, 0.63893, 0.83354, 1.3407", \
                        "0.46746, 0.47820, 0.50221, 0.54977, 0.64082, 0.83545, 1.3427", \
                        "0.47685, 0.48756, 0.51153, 0.55907, 0.65011, 0.84472, 1.3520", \
                        "0.50763, 0.51829, 0.54226, 0.58972, 0.68069, 0.87538, 1.3826", \
                        "0.58785, 0.59856, 0.62250, 0.66993, 0.76087, 0.95547, 1.4628", \
                        "0.75057, 0.76123, 0.78517, 0.83261, 0.92350, 1.1180, 1.6253", \
                        "1.0248, 1.0356, 1.0596, 1.1073, 1.1986, 1.3936, 1.9007");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028695, 0.036818, 0.060239, 0.12616, 0.31813, 0.88463, 2.5384", \
                        "0.028707, 0.036864, 0.060278, 0.12612, 0.31805, 0.88461, 2.5382", \
                        "0.028790, 0.036833, 0.060209, 0.12610, 0.31797, 0.88450, 2.5383", \
                        "0.028942, 0.037002, 0.060337, 0.12591, 0.31813, 0.88467, 2.5385", \
                        "0.032997, 0.040541, 0.062352, 0.12635, 0.31817, 0.88452, 2.5384", \
                        "0.045394, 0.052110, 0.071394, 0.13086, 0.31886, 0.88463, 2.5386", \
                        "0.069007, 0.075624, 0.091129, 0.14086, 0.32108, 0.88533, 2.5386");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052546, 0.058415, 0.072701, 0.10421, 0.18011, 0.39231, 1.0475", \
                        "0.052534, 0.058520, 0.072681, 0.10422, 0.18014, 0.39229, 1.0474", \
                        "0.052520, 0.058530, 0.072665, 0.10428, 0.18016, 0.39229, 1.0472", \
                        "0.052526, 0.058489, 0.072690, 0.10422, 0.18013, 0.39229, 1.0471", \
                        "0.052537, 0.058539, 0.072668, 0.10424, 0.18015, 0.39229, 1.0472", \
                        "0.052534, 0.058484, 0.072695, 0.10424, 0.18019, 0.39232, 1.0471", \
                        "0.052793, 0.058909, 0.072990, 0.10484, 0.18099, 0.39294, 1.0475");
                }
            }
        }
    }
}
