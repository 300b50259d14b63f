/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v20") {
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
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.25884;
        leakage_power () {
            value : 0.26378;
            when : "!A";
        }
        leakage_power () {
            value : 0.25389;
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
            capacitance : 0.0046929;
            rise_capacitance : 0.0046929;
            fall_capacitance : 0.0046930;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11635;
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090199, 0.099773, 0.12242, 0.17567, 0.31155, 0.67131, 1.6310", \
                        "0.096942, 0.10651, 0.12915, 0.18242, 0.31829, 0.67812, 1.6378", \
                        "0.11291, 0.12248, 0.14508, 0.19831, 0.33435, 0.69411, 1.6539", \
                        "0.15182, 0.16128, 0.18365, 0.23675, 0.37289, 0.73292, 1.6927", \
                        "0.24459, 0.25404, 0.27611, 0.32875, 0.46475, 0.82500, 1.7850", \
                        "0.44039, 0.45159, 0.47523, 0.52770, 0.66287, 1.0229, 1.9831", \
                        "0.84592, 0.85970, 0.88698, 0.94019, 1.0741, 1.4331, 2.3929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34394, 0.35217, 0.37009, 0.40626, 0.48073, 0.65496, 1.1101", \
                        "0.34762, 0.35584, 0.37373, 0.40995, 0.48443, 0.65870, 1.1139", \
                        "0.35924, 0.36746, 0.38532, 0.42150, 0.49601, 0.67020, 1.1255", \
                        "0.39196, 0.40015, 0.41800, 0.45416, 0.52859, 0.70289, 1.1581", \
                        "0.47404, 0.48220, 0.50007, 0.53616, 0.61057, 0.78483, 1.2401", \
                        "0.64990, 0.65806, 0.67595, 0.71206, 0.78646, 0.96061, 1.4159", \
                        "0.94658, 0.95477, 0.97266, 1.0089, 1.0835, 1.2581, 1.7131");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038207, 0.047907, 0.073306, 0.14387, 0.33935, 0.86684, 2.2771", \
                        "0.038240, 0.047913, 0.073398, 0.14389, 0.33943, 0.86679, 2.2769", \
                        "0.038236, 0.047963, 0.073323, 0.14370, 0.33934, 0.86686, 2.2771", \
                        "0.038342, 0.048011, 0.073395, 0.14370, 0.33942, 0.86684, 2.2771", \
                        "0.041299, 0.049996, 0.074288, 0.14392, 0.33948, 0.86697, 2.2769", \
                        "0.052762, 0.060644, 0.081174, 0.14600, 0.33960, 0.86708, 2.2771", \
                        "0.066987, 0.074966, 0.093033, 0.15030, 0.33997, 0.86748, 2.2772");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035094, 0.040916, 0.054598, 0.086586, 0.16777, 0.39284, 1.0160", \
                        "0.035097, 0.040961, 0.054620, 0.086566, 0.16772, 0.39300, 1.0157", \
                        "0.035105, 0.040910, 0.054618, 0.086596, 0.16774, 0.39281, 1.0160", \
                        "0.035095, 0.040960, 0.054616, 0.086592, 0.16765, 0.39298, 1.0159", \
                        "0.035091, 0.040941, 0.054622, 0.086600, 0.16771, 0.39282, 1.0161", \
                        "0.035059, 0.040939, 0.054612, 0.086609, 0.16782, 0.39268, 1.0162", \
                        "0.035199, 0.041078, 0.054780, 0.086798, 0.16819, 0.39331, 1.0157");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025839, 0.027234, 0.030979, 0.040835, 0.066746, 0.13563, 0.31937", \
                        "0.025789, 0.027185, 0.030929, 0.040787, 0.066703, 0.13559, 0.31932", \
                        "0.025896, 0.027288, 0.031020, 0.040876, 0.066809, 0.13571, 0.31944", \
                        "0.026805, 0.028178, 0.031867, 0.041694, 0.067646, 0.13659, 0.32035", \
                        "0.030593, 0.031920, 0.035537, 0.045279, 0.071203, 0.14020, 0.32400", \
                        "0.039913, 0.041161, 0.044651, 0.054203, 0.079975, 0.14894, 0.33281", \
                        "0.058543, 0.059735, 0.063092, 0.072421, 0.097911, 0.16663, 0.35044");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037570, 0.036229, 0.032708, 0.023259, -0.0023125, -0.071022, -0.25472", \
                        "0.037088, 0.035750, 0.032221, 0.022776, -0.0027908, -0.071507, -0.25519", \
                        "0.036465, 0.035120, 0.031588, 0.022136, -0.0034325, -0.072152, -0.25583", \
                        "0.035868, 0.034521, 0.030984, 0.021526, -0.0040482, -0.072762, -0.25644", \
                        "0.035462, 0.034117, 0.030583, 0.021118, -0.0044682, -0.073174, -0.25684", \
                        "0.036783, 0.035430, 0.031898, 0.022433, -0.0031497, -0.071840, -0.25552", \
                        "0.039930, 0.038579, 0.035045, 0.025565, -0.0000099360, -0.068709, -0.25236");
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
                    values ("0.090199, 0.099773, 0.12242, 0.17567, 0.31155, 0.67131, 1.6310", \
                        "0.096942, 0.10651, 0.12915, 0.18242, 0.31829, 0.67812, 1.6378", \
                        "0.11291, 0.12248, 0.14508, 0.19831, 0.33435, 0.69411, 1.6539", \
                        "0.15182, 0.16128, 0.18365, 0.23675, 0.37289, 0.73292, 1.6927", \
                        "0.24459, 0.25404, 0.27611, 0.32875, 0.46475, 0.82500, 1.7850", \
                        "0.44039, 0.45159, 0.47523, 0.52770, 0.66287, 1.0229, 1.9831", \
                        "0.84592, 0.85970, 0.88698, 0.94019, 1.0741, 1.4331, 2.3929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34394, 0.35217, 0.37009, 0.40626, 0.48073, 0.65496, 1.1101", \
                        "0.34762, 0.35584, 0.37373, 0.40995, 0.48443, 0.65870, 1.1139", \
                        "0.35924, 0.36746, 0.38532, 0.42150, 0.49601, 0.67020, 1.1255", \
                        "0.39196, 0.40015, 0.41800, 0.45416, 0.52859, 0.70289, 1.1581", \
                        "0.47404, 0.48220, 0.50007, 0.53616, 0.61057, 0.78483, 1.2401", \
                        "0.64990, 0.65806, 0.67595, 0.71206, 0.78646, 0.96061, 1.4159", \
                        "0.94658, 0.95477, 0.97266, 1.0089, 1.0835, 1.2581, 1.7131");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038207, 0.047907, 0.073306, 0.14387, 0.33935, 0.86684, 2.2771", \
                        "0.038240, 0.047913, 0.073398, 0.14389, 0.33943, 0.86679, 2.2769", \
                        "0.038236, 0.047963, 0.073323, 0.14370, 0.33934, 0.86686, 2.2771", \
                        "0.038342, 0.048011, 0.073395, 0.14370, 0.33942, 0.86684, 2.2771", \
                        "0.041299, 0.049996, 0.074288, 0.14392, 0.33948, 0.86697, 2.2769", \
                        "0.052762, 0.060644, 0.081174, 0.14600, 0.33960, 0.86708, 2.2771", \
                        "0.066987, 0.074966, 0.093033, 0.15030, 0.33997, 0.86748, 2.2772");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035094, 0.040916, 0.054598, 0.086586, 0.16777, 0.39284, 1.0160", \
                        "0.035097, 0.040961, 0.054620, 0.086566, 0.16772, 0.39300, 1.0157", \
                        "0.035105, 0.040910, 0.054618, 0.086596, 0.16774, 0.39281, 1.0160", \
                        "0.035095, 0.040960, 0.054616, 0.086592, 0.16765, 0.39298, 1.0159", \
                        "0.035091, 0.040941, 0.054622, 0.086600, 0.16771, 0.39282, 1.0161", \
                        "0.035059, 0.040939, 0.054612, 0.086609, 0.16782, 0.39268, 1.0162", \
                        "0.035199, 0.041078, 0.054780, 0.086798, 0.16819, 0.39331, 1.0157");
                }
            }
        }
    }
}
