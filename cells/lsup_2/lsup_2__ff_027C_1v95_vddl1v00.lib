/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v00") {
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
    operating_conditions ("ff_027C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.044270;
        leakage_power () {
            value : 0.052222;
            when : "!A";
        }
        leakage_power () {
            value : 0.036318;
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
            capacitance : 0.0045609;
            rise_capacitance : 0.0045524;
            fall_capacitance : 0.0045693;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29274;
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
                    values ("0.16061, 0.16930, 0.19075, 0.23385, 0.31911, 0.56276, 1.2749", \
                        "0.16792, 0.17672, 0.19816, 0.24125, 0.32649, 0.57019, 1.2822", \
                        "0.18568, 0.19439, 0.21582, 0.25889, 0.34417, 0.58783, 1.2999", \
                        "0.22856, 0.23729, 0.25872, 0.30162, 0.38688, 0.63043, 1.3426", \
                        "0.33511, 0.34382, 0.36508, 0.40777, 0.49283, 0.73628, 1.4484", \
                        "0.60030, 0.60886, 0.62985, 0.67182, 0.75634, 0.99926, 1.7111", \
                        "1.2225, 1.2309, 1.2510, 1.2909, 1.3738, 1.6150, 2.3255");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.70415, 0.70891, 0.72006, 0.74326, 0.78870, 0.88584, 1.1388", \
                        "0.70966, 0.71444, 0.72559, 0.74883, 0.79429, 0.89145, 1.1444", \
                        "0.72428, 0.72906, 0.74016, 0.76342, 0.80883, 0.90604, 1.1589", \
                        "0.76252, 0.76731, 0.77843, 0.80162, 0.84700, 0.94425, 1.1971", \
                        "0.85925, 0.86401, 0.87511, 0.89824, 0.94353, 1.0406, 1.2935", \
                        "1.0909, 1.0956, 1.1067, 1.1299, 1.1755, 1.2727, 1.5254", \
                        "1.6373, 1.6421, 1.6533, 1.6765, 1.7223, 1.8196, 2.0724");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051635, 0.058026, 0.073297, 0.10155, 0.19864, 0.54315, 1.5596", \
                        "0.051732, 0.057993, 0.073266, 0.10153, 0.19864, 0.54326, 1.5596", \
                        "0.051587, 0.057939, 0.073187, 0.10143, 0.19863, 0.54307, 1.5597", \
                        "0.051391, 0.057750, 0.073022, 0.10124, 0.19859, 0.54324, 1.5599", \
                        "0.050839, 0.057115, 0.072431, 0.10087, 0.19845, 0.54331, 1.5598", \
                        "0.049330, 0.055705, 0.071001, 0.099744, 0.19844, 0.54335, 1.5601", \
                        "0.051619, 0.057085, 0.070859, 0.098487, 0.19825, 0.54350, 1.5597");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026187, 0.029218, 0.036569, 0.053055, 0.090659, 0.19438, 0.51730", \
                        "0.026182, 0.029214, 0.036569, 0.053053, 0.090634, 0.19438, 0.51731", \
                        "0.026184, 0.029225, 0.036573, 0.053053, 0.090667, 0.19439, 0.51728", \
                        "0.026185, 0.029233, 0.036572, 0.053058, 0.090670, 0.19436, 0.51728", \
                        "0.026191, 0.029237, 0.036592, 0.053072, 0.090671, 0.19440, 0.51732", \
                        "0.026194, 0.029200, 0.036596, 0.053101, 0.090677, 0.19439, 0.51728", \
                        "0.026197, 0.029209, 0.036598, 0.053072, 0.090659, 0.19440, 0.51731");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057602, 0.058667, 0.062834, 0.077139, 0.12135, 0.25196, 0.63235", \
                        "0.057491, 0.058589, 0.062746, 0.077047, 0.12125, 0.25187, 0.63227", \
                        "0.057467, 0.058560, 0.062723, 0.077026, 0.12123, 0.25185, 0.63225", \
                        "0.057991, 0.059089, 0.063273, 0.077555, 0.12176, 0.25234, 0.63277", \
                        "0.061202, 0.062314, 0.066513, 0.080827, 0.12495, 0.25545, 0.63593", \
                        "0.074243, 0.075383, 0.079629, 0.093892, 0.13776, 0.26786, 0.64826", \
                        "0.10861, 0.10975, 0.11396, 0.12796, 0.17114, 0.30019, 0.67981");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.079017, 0.076832, 0.071015, 0.055366, 0.010790, -0.11941, -0.49938", \
                        "0.078664, 0.076484, 0.070670, 0.055043, 0.010468, -0.11973, -0.49972", \
                        "0.078108, 0.075923, 0.070115, 0.054465, 0.0099004, -0.12031, -0.50029", \
                        "0.077384, 0.075197, 0.069359, 0.053724, 0.0091209, -0.12107, -0.50106", \
                        "0.076675, 0.074487, 0.068661, 0.053002, 0.0083829, -0.12179, -0.50176", \
                        "0.076086, 0.073893, 0.068060, 0.052400, 0.0078222, -0.12235, -0.50235", \
                        "0.076083, 0.073896, 0.068081, 0.052425, 0.0078762, -0.12228, -0.50222");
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
                    values ("0.16061, 0.16930, 0.19075, 0.23385, 0.31911, 0.56276, 1.2749", \
                        "0.16792, 0.17672, 0.19816, 0.24125, 0.32649, 0.57019, 1.2822", \
                        "0.18568, 0.19439, 0.21582, 0.25889, 0.34417, 0.58783, 1.2999", \
                        "0.22856, 0.23729, 0.25872, 0.30162, 0.38688, 0.63043, 1.3426", \
                        "0.33511, 0.34382, 0.36508, 0.40777, 0.49283, 0.73628, 1.4484", \
                        "0.60030, 0.60886, 0.62985, 0.67182, 0.75634, 0.99926, 1.7111", \
                        "1.2225, 1.2309, 1.2510, 1.2909, 1.3738, 1.6150, 2.3255");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.70415, 0.70891, 0.72006, 0.74326, 0.78870, 0.88584, 1.1388", \
                        "0.70966, 0.71444, 0.72559, 0.74883, 0.79429, 0.89145, 1.1444", \
                        "0.72428, 0.72906, 0.74016, 0.76342, 0.80883, 0.90604, 1.1589", \
                        "0.76252, 0.76731, 0.77843, 0.80162, 0.84700, 0.94425, 1.1971", \
                        "0.85925, 0.86401, 0.87511, 0.89824, 0.94353, 1.0406, 1.2935", \
                        "1.0909, 1.0956, 1.1067, 1.1299, 1.1755, 1.2727, 1.5254", \
                        "1.6373, 1.6421, 1.6533, 1.6765, 1.7223, 1.8196, 2.0724");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051635, 0.058026, 0.073297, 0.10155, 0.19864, 0.54315, 1.5596", \
                        "0.051732, 0.057993, 0.073266, 0.10153, 0.19864, 0.54326, 1.5596", \
                        "0.051587, 0.057939, 0.073187, 0.10143, 0.19863, 0.54307, 1.5597", \
                        "0.051391, 0.057750, 0.073022, 0.10124, 0.19859, 0.54324, 1.5599", \
                        "0.050839, 0.057115, 0.072431, 0.10087, 0.19845, 0.54331, 1.5598", \
                        "0.049330, 0.055705, 0.071001, 0.099744, 0.19844, 0.54335, 1.5601", \
                        "0.051619, 0.057085, 0.070859, 0.098487, 0.19825, 0.54350, 1.5597");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026187, 0.029218, 0.036569, 0.053055, 0.090659, 0.19438, 0.51730", \
                        "0.026182, 0.029214, 0.036569, 0.053053, 0.090634, 0.19438, 0.51731", \
                        "0.026184, 0.029225, 0.036573, 0.053053, 0.090667, 0.19439, 0.51728", \
                        "0.026185, 0.029233, 0.036572, 0.053058, 0.090670, 0.19436, 0.51728", \
                        "0.026191, 0.029237, 0.036592, 0.053072, 0.090671, 0.19440, 0.51732", \
                        "0.026194, 0.029200, 0.036596, 0.053101, 0.090677, 0.19439, 0.51728", \
                        "0.026197, 0.029209, 0.036598, 0.053072, 0.090659, 0.19440, 0.51731");
                }
            }
        }
    }
}
