/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v40") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v40";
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
        cell_leakage_power : 0.0044572;
        leakage_power () {
            value : 0.0039968;
            when : "!A";
        }
        leakage_power () {
            value : 0.0049176;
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
            capacitance : 0.0019078;
            rise_capacitance : 0.0019074;
            fall_capacitance : 0.0019082;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.058704;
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
                    values ("0.080196, 0.096173, 0.13700, 0.24391, 0.52810, 1.2868, 3.3129", \
                        "0.085141, 0.10108, 0.14203, 0.24914, 0.53336, 1.2920, 3.3181", \
                        "0.096630, 0.11243, 0.15353, 0.26107, 0.54558, 1.3043, 3.3303", \
                        "0.11929, 0.13502, 0.17611, 0.28388, 0.56886, 1.3277, 3.3538", \
                        "0.15088, 0.16691, 0.20854, 0.31669, 0.60193, 1.3612, 3.3873", \
                        "0.19207, 0.20802, 0.24932, 0.35771, 0.64421, 1.4037, 3.4300", \
                        "0.23126, 0.24784, 0.28927, 0.39721, 0.68328, 1.4443, 3.4707");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14172, 0.15064, 0.17028, 0.21474, 0.32561, 0.61957, 1.4044", \
                        "0.14834, 0.15724, 0.17690, 0.22136, 0.33224, 0.62619, 1.4110", \
                        "0.16649, 0.17535, 0.19502, 0.23948, 0.35034, 0.64424, 1.4290", \
                        "0.21170, 0.22054, 0.24020, 0.28470, 0.39565, 0.68951, 1.4743", \
                        "0.31851, 0.32734, 0.34704, 0.39167, 0.50272, 0.79663, 1.5814", \
                        "0.56703, 0.57587, 0.59570, 0.64051, 0.75167, 1.0457, 1.8305", \
                        "1.1014, 1.1125, 1.1354, 1.1832, 1.2958, 1.5897, 2.3742");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046137, 0.066887, 0.12241, 0.27099, 0.66761, 1.7268, 4.5554", \
                        "0.046145, 0.066861, 0.12234, 0.27103, 0.66756, 1.7268, 4.5554", \
                        "0.046158, 0.066889, 0.12243, 0.27097, 0.66753, 1.7269, 4.5553", \
                        "0.046723, 0.067098, 0.12247, 0.27095, 0.66755, 1.7269, 4.5553", \
                        "0.047896, 0.068626, 0.12417, 0.27167, 0.66764, 1.7268, 4.5554", \
                        "0.049861, 0.069826, 0.12473, 0.27340, 0.66909, 1.7269, 4.5554", \
                        "0.055573, 0.074180, 0.12687, 0.27385, 0.67079, 1.7288, 4.5554");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028138, 0.035674, 0.054835, 0.10570, 0.24724, 0.63348, 1.6671", \
                        "0.028181, 0.035646, 0.054844, 0.10568, 0.24721, 0.63350, 1.6671", \
                        "0.028147, 0.035671, 0.054848, 0.10569, 0.24723, 0.63348, 1.6670", \
                        "0.028190, 0.035757, 0.054885, 0.10568, 0.24723, 0.63344, 1.6670", \
                        "0.028407, 0.035910, 0.054981, 0.10572, 0.24722, 0.63344, 1.6669", \
                        "0.029199, 0.036571, 0.055411, 0.10588, 0.24726, 0.63350, 1.6670", \
                        "0.040282, 0.047394, 0.065047, 0.11244, 0.24951, 0.63360, 1.6671");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0036562, 0.0045228, 0.0067585, 0.012612, 0.028197, 0.069806, 0.18072", \
                        "0.0036156, 0.0044785, 0.0067236, 0.012590, 0.028178, 0.069785, 0.18070", \
                        "0.0035220, 0.0043837, 0.0066330, 0.012527, 0.028126, 0.069730, 0.18063", \
                        "0.0033980, 0.0042549, 0.0065064, 0.012403, 0.028043, 0.069662, 0.18058", \
                        "0.0032522, 0.0041015, 0.0063407, 0.012255, 0.027910, 0.069558, 0.18049", \
                        "0.0031224, 0.0039671, 0.0061979, 0.012104, 0.027767, 0.069438, 0.18043", \
                        "0.0030203, 0.0038586, 0.0060811, 0.011974, 0.027634, 0.069322, 0.18040");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075687, 0.0068110, 0.0046980, -0.0011007, -0.016681, -0.058301, -0.16943", \
                        "0.0074275, 0.0066707, 0.0045588, -0.0012384, -0.016819, -0.058439, -0.16960", \
                        "0.0072905, 0.0065322, 0.0044198, -0.0013744, -0.016956, -0.058596, -0.16966", \
                        "0.0071850, 0.0064202, 0.0043079, -0.0014853, -0.017054, -0.058685, -0.16976", \
                        "0.0070841, 0.0063120, 0.0041972, -0.0015764, -0.017125, -0.058742, -0.16987", \
                        "0.0069690, 0.0061918, 0.0040786, -0.0016724, -0.017199, -0.058794, -0.16993", \
                        "0.0068768, 0.0060943, 0.0039704, -0.0017800, -0.017282, -0.058850, -0.16997");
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
                    values ("0.080196, 0.096173, 0.13700, 0.24391, 0.52810, 1.2868, 3.3129", \
                        "0.085141, 0.10108, 0.14203, 0.24914, 0.53336, 1.2920, 3.3181", \
                        "0.096630, 0.11243, 0.15353, 0.26107, 0.54558, 1.3043, 3.3303", \
                        "0.11929, 0.13502, 0.17611, 0.28388, 0.56886, 1.3277, 3.3538", \
                        "0.15088, 0.16691, 0.20854, 0.31669, 0.60193, 1.3612, 3.3873", \
                        "0.19207, 0.20802, 0.24932, 0.35771, 0.64421, 1.4037, 3.4300", \
                        "0.23126, 0.24784, 0.28927, 0.39721, 0.68328, 1.4443, 3.4707");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14172, 0.15064, 0.17028, 0.21474, 0.32561, 0.61957, 1.4044", \
                        "0.14834, 0.15724, 0.17690, 0.22136, 0.33224, 0.62619, 1.4110", \
                        "0.16649, 0.17535, 0.19502, 0.23948, 0.35034, 0.64424, 1.4290", \
                        "0.21170, 0.22054, 0.24020, 0.28470, 0.39565, 0.68951, 1.4743", \
                        "0.31851, 0.32734, 0.34704, 0.39167, 0.50272, 0.79663, 1.5814", \
                        "0.56703, 0.57587, 0.59570, 0.64051, 0.75167, 1.0457, 1.8305", \
                        "1.1014, 1.1125, 1.1354, 1.1832, 1.2958, 1.5897, 2.3742");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046137, 0.066887, 0.12241, 0.27099, 0.66761, 1.7268, 4.5554", \
                        "0.046145, 0.066861, 0.12234, 0.27103, 0.66756, 1.7268, 4.5554", \
                        "0.046158, 0.066889, 0.12243, 0.27097, 0.66753, 1.7269, 4.5553", \
                        "0.046723, 0.067098, 0.12247, 0.27095, 0.66755, 1.7269, 4.5553", \
                        "0.047896, 0.068626, 0.12417, 0.27167, 0.66764, 1.7268, 4.5554", \
                        "0.049861, 0.069826, 0.12473, 0.27340, 0.66909, 1.7269, 4.5554", \
                        "0.055573, 0.074180, 0.12687, 0.27385, 0.67079, 1.7288, 4.5554");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028138, 0.035674, 0.054835, 0.10570, 0.24724, 0.63348, 1.6671", \
                        "0.028181, 0.035646, 0.054844, 0.10568, 0.24721, 0.63350, 1.6671", \
                        "0.028147, 0.035671, 0.054848, 0.10569, 0.24723, 0.63348, 1.6670", \
                        "0.028190, 0.035757, 0.054885, 0.10568, 0.24723, 0.63344, 1.6670", \
                        "0.028407, 0.035910, 0.054981, 0.10572, 0.24722, 0.63344, 1.6669", \
                        "0.029199, 0.036571, 0.055411, 0.10588, 0.24726, 0.63350, 1.6670", \
                        "0.040282, 0.047394, 0.065047, 0.11244, 0.24951, 0.63360, 1.6671");
                }
            }
        }
    }
}
