/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 3.6924;
        leakage_power () {
            value : 4.3638;
            when : "!A";
        }
        leakage_power () {
            value : 3.0211;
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
            capacitance : 0.0049879;
            rise_capacitance : 0.0049911;
            fall_capacitance : 0.0049846;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29275;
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
                    values ("0.035723, 0.040088, 0.051930, 0.083620, 0.17021, 0.41893, 1.1418", \
                        "0.039940, 0.044253, 0.055961, 0.087581, 0.17427, 0.42314, 1.1460", \
                        "0.048602, 0.052843, 0.064288, 0.095610, 0.18238, 0.43133, 1.1543", \
                        "0.059543, 0.064159, 0.075946, 0.10712, 0.19360, 0.44267, 1.1659", \
                        "0.068977, 0.074531, 0.087753, 0.11923, 0.20511, 0.45398, 1.1771", \
                        "0.069157, 0.075609, 0.091456, 0.12548, 0.20995, 0.45754, 1.1802", \
                        "0.042393, 0.049763, 0.067926, 0.10692, 0.19035, 0.43436, 1.1553");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18753, 0.19226, 0.20350, 0.22756, 0.27694, 0.38571, 0.67392", \
                        "0.18751, 0.19223, 0.20343, 0.22746, 0.27681, 0.38560, 0.67396", \
                        "0.19432, 0.19905, 0.21023, 0.23422, 0.28355, 0.39231, 0.68067", \
                        "0.21145, 0.21619, 0.22735, 0.25134, 0.30065, 0.40941, 0.69778", \
                        "0.23899, 0.24372, 0.25492, 0.27892, 0.32825, 0.43703, 0.72540", \
                        "0.28782, 0.29258, 0.30385, 0.32799, 0.37763, 0.48707, 0.77598", \
                        "0.39628, 0.40132, 0.41330, 0.43896, 0.49145, 0.60479, 0.89577");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015362, 0.020150, 0.034304, 0.075072, 0.19379, 0.54257, 1.5592", \
                        "0.015400, 0.020216, 0.034349, 0.075092, 0.19376, 0.54279, 1.5592", \
                        "0.016264, 0.020852, 0.034607, 0.075050, 0.19396, 0.54272, 1.5592", \
                        "0.019356, 0.023722, 0.036668, 0.075789, 0.19390, 0.54292, 1.5593", \
                        "0.025028, 0.029709, 0.041933, 0.078188, 0.19456, 0.54299, 1.5588", \
                        "0.033635, 0.039102, 0.052524, 0.085001, 0.19556, 0.54347, 1.5595", \
                        "0.048861, 0.054242, 0.068383, 0.098694, 0.19882, 0.54370, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027509, 0.030676, 0.038440, 0.056511, 0.10034, 0.22253, 0.60120", \
                        "0.027542, 0.030656, 0.038433, 0.056531, 0.10035, 0.22253, 0.60102", \
                        "0.027558, 0.030707, 0.038425, 0.056542, 0.10036, 0.22253, 0.60111", \
                        "0.027554, 0.030710, 0.038446, 0.056522, 0.10039, 0.22254, 0.60103", \
                        "0.027910, 0.031042, 0.038714, 0.056713, 0.10047, 0.22257, 0.60106", \
                        "0.028041, 0.031175, 0.038987, 0.057143, 0.10118, 0.22366, 0.60163", \
                        "0.031708, 0.035007, 0.043166, 0.062109, 0.10722, 0.22919, 0.60448");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036562, 0.038537, 0.044235, 0.060316, 0.10566, 0.23647, 0.61673", \
                        "0.036595, 0.038560, 0.044173, 0.060180, 0.10561, 0.23649, 0.61676", \
                        "0.037421, 0.039270, 0.044712, 0.060586, 0.10605, 0.23704, 0.61738", \
                        "0.040610, 0.042359, 0.047591, 0.063152, 0.10848, 0.23951, 0.61997", \
                        "0.049356, 0.050945, 0.055876, 0.070956, 0.11583, 0.24675, 0.62727", \
                        "0.070453, 0.071773, 0.076232, 0.090677, 0.13466, 0.26487, 0.64526", \
                        "0.11875, 0.11967, 0.12342, 0.13684, 0.17940, 0.30801, 0.68734");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.069071, 0.066737, 0.060485, 0.044121, -0.0010251, -0.13165, -0.51185", \
                        "0.067651, 0.065299, 0.059046, 0.042656, -0.0025229, -0.13311, -0.51326", \
                        "0.066861, 0.064509, 0.058240, 0.041843, -0.0033401, -0.13398, -0.51416", \
                        "0.067877, 0.065531, 0.059256, 0.042847, -0.0023611, -0.13300, -0.51317", \
                        "0.071214, 0.068861, 0.062561, 0.046118, 0.00088745, -0.12970, -0.50989", \
                        "0.080853, 0.078504, 0.072196, 0.055699, 0.010425, -0.12022, -0.50028", \
                        "0.11266, 0.11023, 0.10377, 0.086916, 0.041312, -0.089465, -0.46966");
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
                    values ("0.035723, 0.040088, 0.051930, 0.083620, 0.17021, 0.41893, 1.1418", \
                        "0.039940, 0.044253, 0.055961, 0.087581, 0.17427, 0.42314, 1.1460", \
                        "0.048602, 0.052843, 0.064288, 0.095610, 0.18238, 0.43133, 1.1543", \
                        "0.059543, 0.064159, 0.075946, 0.10712, 0.19360, 0.44267, 1.1659", \
                        "0.068977, 0.074531, 0.087753, 0.11923, 0.20511, 0.45398, 1.1771", \
                        "0.069157, 0.075609, 0.091456, 0.12548, 0.20995, 0.45754, 1.1802", \
                        "0.042393, 0.049763, 0.067926, 0.10692, 0.19035, 0.43436, 1.1553");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18753, 0.19226, 0.20350, 0.22756, 0.27694, 0.38571, 0.67392", \
                        "0.18751, 0.19223, 0.20343, 0.22746, 0.27681, 0.38560, 0.67396", \
                        "0.19432, 0.19905, 0.21023, 0.23422, 0.28355, 0.39231, 0.68067", \
                        "0.21145, 0.21619, 0.22735, 0.25134, 0.30065, 0.40941, 0.69778", \
                        "0.23899, 0.24372, 0.25492, 0.27892, 0.32825, 0.43703, 0.72540", \
                        "0.28782, 0.29258, 0.30385, 0.32799, 0.37763, 0.48707, 0.77598", \
                        "0.39628, 0.40132, 0.41330, 0.43896, 0.49145, 0.60479, 0.89577");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015362, 0.020150, 0.034304, 0.075072, 0.19379, 0.54257, 1.5592", \
                        "0.015400, 0.020216, 0.034349, 0.075092, 0.19376, 0.54279, 1.5592", \
                        "0.016264, 0.020852, 0.034607, 0.075050, 0.19396, 0.54272, 1.5592", \
                        "0.019356, 0.023722, 0.036668, 0.075789, 0.19390, 0.54292, 1.5593", \
                        "0.025028, 0.029709, 0.041933, 0.078188, 0.19456, 0.54299, 1.5588", \
                        "0.033635, 0.039102, 0.052524, 0.085001, 0.19556, 0.54347, 1.5595", \
                        "0.048861, 0.054242, 0.068383, 0.098694, 0.19882, 0.54370, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027509, 0.030676, 0.038440, 0.056511, 0.10034, 0.22253, 0.60120", \
                        "0.027542, 0.030656, 0.038433, 0.056531, 0.10035, 0.22253, 0.60102", \
                        "0.027558, 0.030707, 0.038425, 0.056542, 0.10036, 0.22253, 0.60111", \
                        "0.027554, 0.030710, 0.038446, 0.056522, 0.10039, 0.22254, 0.60103", \
                        "0.027910, 0.031042, 0.038714, 0.056713, 0.10047, 0.22257, 0.60106", \
                        "0.028041, 0.031175, 0.038987, 0.057143, 0.10118, 0.22366, 0.60163", \
                        "0.031708, 0.035007, 0.043166, 0.062109, 0.10722, 0.22919, 0.60448");
                }
            }
        }
    }
}
