/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v20") {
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
    operating_conditions ("ss_125C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.029286;
        leakage_power () {
            value : 0.030584;
            when : "!A";
        }
        leakage_power () {
            value : 0.027988;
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
            capacitance : 0.0018802;
            rise_capacitance : 0.0018808;
            fall_capacitance : 0.0018797;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.045884;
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
                    values ("0.12579, 0.14556, 0.19654, 0.33100, 0.68958, 1.6472, 4.2044", \
                        "0.13127, 0.15105, 0.20220, 0.33676, 0.69529, 1.6529, 4.2101", \
                        "0.14370, 0.16361, 0.21496, 0.34975, 0.70839, 1.6659, 4.2231", \
                        "0.17228, 0.19223, 0.24383, 0.37905, 0.73797, 1.6955, 4.2528", \
                        "0.22401, 0.24433, 0.29621, 0.43174, 0.79100, 1.7488, 4.3060", \
                        "0.29917, 0.31981, 0.37243, 0.50931, 0.86917, 1.8271, 4.3844", \
                        "0.39636, 0.41849, 0.47224, 0.60916, 0.97037, 1.9294, 4.4866");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21005, 0.22686, 0.26676, 0.36440, 0.61899, 1.2976, 3.1095", \
                        "0.21689, 0.23376, 0.27368, 0.37133, 0.62598, 1.3046, 3.1164", \
                        "0.23410, 0.25093, 0.29093, 0.38868, 0.64324, 1.3218, 3.1337", \
                        "0.27623, 0.29302, 0.33303, 0.43084, 0.68553, 1.3641, 3.1759", \
                        "0.37642, 0.39315, 0.43317, 0.53123, 0.78608, 1.4647, 3.2766", \
                        "0.60963, 0.62641, 0.66661, 0.76503, 1.0203, 1.6991, 3.5111", \
                        "1.0995, 1.1181, 1.1612, 1.2626, 1.5185, 2.1976, 4.0093");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069612, 0.095132, 0.16320, 0.34664, 0.83673, 2.1457, 5.6410", \
                        "0.069738, 0.094899, 0.16314, 0.34650, 0.83676, 2.1457, 5.6411", \
                        "0.069685, 0.095185, 0.16323, 0.34650, 0.83667, 2.1456, 5.6412", \
                        "0.069893, 0.095121, 0.16336, 0.34652, 0.83678, 2.1457, 5.6411", \
                        "0.071982, 0.096922, 0.16407, 0.34675, 0.83679, 2.1456, 5.6412", \
                        "0.075781, 0.099956, 0.16665, 0.34918, 0.83741, 2.1458, 5.6412", \
                        "0.085022, 0.10769, 0.17117, 0.35096, 0.84038, 2.1471, 5.6410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061231, 0.078279, 0.12366, 0.24762, 0.58735, 1.5003, 3.9388", \
                        "0.061256, 0.078275, 0.12358, 0.24760, 0.58738, 1.5004, 3.9390", \
                        "0.061308, 0.078352, 0.12354, 0.24764, 0.58730, 1.5003, 3.9390", \
                        "0.061492, 0.078355, 0.12368, 0.24752, 0.58738, 1.5003, 3.9388", \
                        "0.061608, 0.078520, 0.12376, 0.24765, 0.58743, 1.5004, 3.9389", \
                        "0.062128, 0.079040, 0.12406, 0.24759, 0.58736, 1.5004, 3.9390", \
                        "0.073146, 0.089540, 0.13309, 0.25292, 0.58835, 1.5004, 3.9390");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0028331, 0.0034546, 0.0050717, 0.0093611, 0.020805, 0.051287, 0.13062", \
                        "0.0028087, 0.0034325, 0.0050541, 0.0093453, 0.020789, 0.051270, 0.13061", \
                        "0.0027511, 0.0033763, 0.0050067, 0.0093068, 0.020754, 0.051236, 0.13059", \
                        "0.0026530, 0.0032776, 0.0049176, 0.0092318, 0.020688, 0.051175, 0.13056", \
                        "0.0025342, 0.0031562, 0.0047976, 0.0091228, 0.020594, 0.051097, 0.13057", \
                        "0.0024233, 0.0030455, 0.0046834, 0.0090104, 0.020495, 0.051029, 0.13073", \
                        "0.0023442, 0.0029620, 0.0045946, 0.0089232, 0.020414, 0.050991, 0.13120");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0055967, 0.0050338, 0.0034744, -0.00078672, -0.012231, -0.042805, -0.12445", \
                        "0.0055474, 0.0049855, 0.0034278, -0.00083230, -0.012276, -0.042852, -0.12450", \
                        "0.0054779, 0.0049160, 0.0033598, -0.00089800, -0.012342, -0.042918, -0.12456", \
                        "0.0053999, 0.0048363, 0.0032815, -0.00097221, -0.012412, -0.042988, -0.12463", \
                        "0.0053203, 0.0047543, 0.0031997, -0.0010428, -0.012473, -0.043044, -0.12469", \
                        "0.0052300, 0.0046599, 0.0031065, -0.0011216, -0.012530, -0.043086, -0.12473", \
                        "0.0051527, 0.0045796, 0.0030229, -0.0011989, -0.012588, -0.043129, -0.12476");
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
                    values ("0.12579, 0.14556, 0.19654, 0.33100, 0.68958, 1.6472, 4.2044", \
                        "0.13127, 0.15105, 0.20220, 0.33676, 0.69529, 1.6529, 4.2101", \
                        "0.14370, 0.16361, 0.21496, 0.34975, 0.70839, 1.6659, 4.2231", \
                        "0.17228, 0.19223, 0.24383, 0.37905, 0.73797, 1.6955, 4.2528", \
                        "0.22401, 0.24433, 0.29621, 0.43174, 0.79100, 1.7488, 4.3060", \
                        "0.29917, 0.31981, 0.37243, 0.50931, 0.86917, 1.8271, 4.3844", \
                        "0.39636, 0.41849, 0.47224, 0.60916, 0.97037, 1.9294, 4.4866");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21005, 0.22686, 0.26676, 0.36440, 0.61899, 1.2976, 3.1095", \
                        "0.21689, 0.23376, 0.27368, 0.37133, 0.62598, 1.3046, 3.1164", \
                        "0.23410, 0.25093, 0.29093, 0.38868, 0.64324, 1.3218, 3.1337", \
                        "0.27623, 0.29302, 0.33303, 0.43084, 0.68553, 1.3641, 3.1759", \
                        "0.37642, 0.39315, 0.43317, 0.53123, 0.78608, 1.4647, 3.2766", \
                        "0.60963, 0.62641, 0.66661, 0.76503, 1.0203, 1.6991, 3.5111", \
                        "1.0995, 1.1181, 1.1612, 1.2626, 1.5185, 2.1976, 4.0093");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069612, 0.095132, 0.16320, 0.34664, 0.83673, 2.1457, 5.6410", \
                        "0.069738, 0.094899, 0.16314, 0.34650, 0.83676, 2.1457, 5.6411", \
                        "0.069685, 0.095185, 0.16323, 0.34650, 0.83667, 2.1456, 5.6412", \
                        "0.069893, 0.095121, 0.16336, 0.34652, 0.83678, 2.1457, 5.6411", \
                        "0.071982, 0.096922, 0.16407, 0.34675, 0.83679, 2.1456, 5.6412", \
                        "0.075781, 0.099956, 0.16665, 0.34918, 0.83741, 2.1458, 5.6412", \
                        "0.085022, 0.10769, 0.17117, 0.35096, 0.84038, 2.1471, 5.6410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061231, 0.078279, 0.12366, 0.24762, 0.58735, 1.5003, 3.9388", \
                        "0.061256, 0.078275, 0.12358, 0.24760, 0.58738, 1.5004, 3.9390", \
                        "0.061308, 0.078352, 0.12354, 0.24764, 0.58730, 1.5003, 3.9390", \
                        "0.061492, 0.078355, 0.12368, 0.24752, 0.58738, 1.5003, 3.9388", \
                        "0.061608, 0.078520, 0.12376, 0.24765, 0.58743, 1.5004, 3.9389", \
                        "0.062128, 0.079040, 0.12406, 0.24759, 0.58736, 1.5004, 3.9390", \
                        "0.073146, 0.089540, 0.13309, 0.25292, 0.58835, 1.5004, 3.9390");
                }
            }
        }
    }
}
