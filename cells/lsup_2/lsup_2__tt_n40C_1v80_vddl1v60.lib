/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v60") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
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
        cell_leakage_power : 0.025724;
        leakage_power () {
            value : 0.028087;
            when : "!A";
        }
        leakage_power () {
            value : 0.023362;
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
            capacitance : 0.0045770;
            rise_capacitance : 0.0045731;
            fall_capacitance : 0.0045809;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22070;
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
                    values ("0.049578, 0.055213, 0.070607, 0.11188, 0.22613, 0.55495, 1.5110", \
                        "0.055431, 0.061055, 0.076359, 0.11758, 0.23187, 0.56078, 1.5168", \
                        "0.069276, 0.074801, 0.089932, 0.13100, 0.24546, 0.57460, 1.5307", \
                        "0.098980, 0.10454, 0.11956, 0.16040, 0.27487, 0.60431, 1.5607", \
                        "0.15234, 0.15836, 0.17385, 0.21482, 0.32917, 0.65875, 1.6154", \
                        "0.25141, 0.25899, 0.27624, 0.31759, 0.43171, 0.76132, 1.7181", \
                        "0.44918, 0.45966, 0.48166, 0.52483, 0.63827, 0.96752, 1.9245");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.29856, 0.30525, 0.31989, 0.34841, 0.40252, 0.51686, 0.81089", \
                        "0.30134, 0.30797, 0.32263, 0.35115, 0.40524, 0.51959, 0.81366", \
                        "0.31433, 0.32095, 0.33556, 0.36404, 0.41808, 0.53245, 0.82651", \
                        "0.35108, 0.35772, 0.37230, 0.40078, 0.45482, 0.56914, 0.86323", \
                        "0.44021, 0.44684, 0.46143, 0.48988, 0.54391, 0.65826, 0.95227", \
                        "0.62145, 0.62804, 0.64261, 0.67105, 0.72505, 0.83935, 1.1334", \
                        "0.96124, 0.96793, 0.98251, 1.0111, 1.0652, 1.1798, 1.4741");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018891, 0.025470, 0.044394, 0.098162, 0.25592, 0.71791, 2.0637", \
                        "0.018974, 0.025476, 0.044381, 0.098207, 0.25600, 0.71802, 2.0637", \
                        "0.018913, 0.025475, 0.044351, 0.098252, 0.25594, 0.71795, 2.0636", \
                        "0.019882, 0.026133, 0.044614, 0.098225, 0.25596, 0.71788, 2.0638", \
                        "0.023590, 0.029287, 0.046615, 0.098990, 0.25621, 0.71806, 2.0638", \
                        "0.033026, 0.037839, 0.052368, 0.10086, 0.25673, 0.71832, 2.0638", \
                        "0.049368, 0.053950, 0.064939, 0.10553, 0.25726, 0.71892, 2.0642");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032265, 0.035883, 0.044104, 0.062378, 0.10562, 0.22396, 0.58907", \
                        "0.032298, 0.035821, 0.044099, 0.062385, 0.10565, 0.22395, 0.58914", \
                        "0.032309, 0.035776, 0.044101, 0.062404, 0.10569, 0.22394, 0.58916", \
                        "0.032364, 0.035824, 0.044066, 0.062416, 0.10567, 0.22398, 0.58913", \
                        "0.032394, 0.035783, 0.044106, 0.062425, 0.10569, 0.22396, 0.58909", \
                        "0.032368, 0.035840, 0.044077, 0.062436, 0.10565, 0.22395, 0.58906", \
                        "0.032455, 0.035976, 0.044244, 0.062649, 0.10601, 0.22455, 0.58946");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029848, 0.031559, 0.036408, 0.050029, 0.088609, 0.20005, 0.52404", \
                        "0.029845, 0.031550, 0.036370, 0.049968, 0.088559, 0.20003, 0.52402", \
                        "0.029889, 0.031560, 0.036316, 0.049867, 0.088528, 0.20009, 0.52410", \
                        "0.030862, 0.032505, 0.037201, 0.050695, 0.089370, 0.20104, 0.52515", \
                        "0.033788, 0.035372, 0.039995, 0.053397, 0.092034, 0.20377, 0.52801", \
                        "0.040751, 0.042262, 0.046770, 0.060051, 0.098595, 0.21032, 0.53467", \
                        "0.056572, 0.057973, 0.062319, 0.075412, 0.11382, 0.22544, 0.54988");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.046111, 0.044662, 0.040407, 0.027790, -0.0098126, -0.12077, -0.44461", \
                        "0.045193, 0.043728, 0.039470, 0.026853, -0.010765, -0.12172, -0.44550", \
                        "0.044363, 0.042893, 0.038621, 0.025983, -0.011632, -0.12258, -0.44642", \
                        "0.043749, 0.042291, 0.038019, 0.025377, -0.012273, -0.12321, -0.44704", \
                        "0.043556, 0.042085, 0.037810, 0.025183, -0.012469, -0.12341, -0.44723", \
                        "0.044551, 0.043092, 0.038819, 0.026172, -0.011485, -0.12242, -0.44624", \
                        "0.046797, 0.045337, 0.041059, 0.028413, -0.0092444, -0.12019, -0.44400");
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
                    values ("0.049578, 0.055213, 0.070607, 0.11188, 0.22613, 0.55495, 1.5110", \
                        "0.055431, 0.061055, 0.076359, 0.11758, 0.23187, 0.56078, 1.5168", \
                        "0.069276, 0.074801, 0.089932, 0.13100, 0.24546, 0.57460, 1.5307", \
                        "0.098980, 0.10454, 0.11956, 0.16040, 0.27487, 0.60431, 1.5607", \
                        "0.15234, 0.15836, 0.17385, 0.21482, 0.32917, 0.65875, 1.6154", \
                        "0.25141, 0.25899, 0.27624, 0.31759, 0.43171, 0.76132, 1.7181", \
                        "0.44918, 0.45966, 0.48166, 0.52483, 0.63827, 0.96752, 1.9245");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.29856, 0.30525, 0.31989, 0.34841, 0.40252, 0.51686, 0.81089", \
                        "0.30134, 0.30797, 0.32263, 0.35115, 0.40524, 0.51959, 0.81366", \
                        "0.31433, 0.32095, 0.33556, 0.36404, 0.41808, 0.53245, 0.82651", \
                        "0.35108, 0.35772, 0.37230, 0.40078, 0.45482, 0.56914, 0.86323", \
                        "0.44021, 0.44684, 0.46143, 0.48988, 0.54391, 0.65826, 0.95227", \
                        "0.62145, 0.62804, 0.64261, 0.67105, 0.72505, 0.83935, 1.1334", \
                        "0.96124, 0.96793, 0.98251, 1.0111, 1.0652, 1.1798, 1.4741");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018891, 0.025470, 0.044394, 0.098162, 0.25592, 0.71791, 2.0637", \
                        "0.018974, 0.025476, 0.044381, 0.098207, 0.25600, 0.71802, 2.0637", \
                        "0.018913, 0.025475, 0.044351, 0.098252, 0.25594, 0.71795, 2.0636", \
                        "0.019882, 0.026133, 0.044614, 0.098225, 0.25596, 0.71788, 2.0638", \
                        "0.023590, 0.029287, 0.046615, 0.098990, 0.25621, 0.71806, 2.0638", \
                        "0.033026, 0.037839, 0.052368, 0.10086, 0.25673, 0.71832, 2.0638", \
                        "0.049368, 0.053950, 0.064939, 0.10553, 0.25726, 0.71892, 2.0642");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032265, 0.035883, 0.044104, 0.062378, 0.10562, 0.22396, 0.58907", \
                        "0.032298, 0.035821, 0.044099, 0.062385, 0.10565, 0.22395, 0.58914", \
                        "0.032309, 0.035776, 0.044101, 0.062404, 0.10569, 0.22394, 0.58916", \
                        "0.032364, 0.035824, 0.044066, 0.062416, 0.10567, 0.22398, 0.58913", \
                        "0.032394, 0.035783, 0.044106, 0.062425, 0.10569, 0.22396, 0.58909", \
                        "0.032368, 0.035840, 0.044077, 0.062436, 0.10565, 0.22395, 0.58906", \
                        "0.032455, 0.035976, 0.044244, 0.062649, 0.10601, 0.22455, 0.58946");
                }
            }
        }
    }
}
