/* gatelabs standard cells at ff_027C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v60") {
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
    operating_conditions ("ff_027C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.037263;
        leakage_power () {
            value : 0.041160;
            when : "!A";
        }
        leakage_power () {
            value : 0.033366;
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
            capacitance : 0.0047978;
            rise_capacitance : 0.0047953;
            fall_capacitance : 0.0048003;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14601;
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
                    values ("0.041023, 0.047951, 0.065558, 0.10949, 0.22360, 0.52629, 1.3340", \
                        "0.046335, 0.053206, 0.070720, 0.11466, 0.22887, 0.53168, 1.3394", \
                        "0.058522, 0.065251, 0.082553, 0.12646, 0.24086, 0.54387, 1.3517", \
                        "0.080904, 0.087749, 0.10495, 0.14860, 0.26302, 0.56624, 1.3742", \
                        "0.11886, 0.12672, 0.14446, 0.18786, 0.30202, 0.60523, 1.4136", \
                        "0.18731, 0.19737, 0.21766, 0.26085, 0.37405, 0.67701, 1.4852", \
                        "0.32308, 0.33459, 0.35791, 0.40186, 0.51327, 0.81481, 1.6225");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18531, 0.19127, 0.20397, 0.22873, 0.27755, 0.38771, 0.67235", \
                        "0.18774, 0.19371, 0.20638, 0.23113, 0.27995, 0.39012, 0.67478", \
                        "0.19878, 0.20472, 0.21739, 0.24211, 0.29092, 0.40110, 0.68575", \
                        "0.22901, 0.23495, 0.24760, 0.27233, 0.32114, 0.43133, 0.71580", \
                        "0.28970, 0.29563, 0.30830, 0.33300, 0.38181, 0.49202, 0.77661", \
                        "0.38632, 0.39227, 0.40495, 0.42976, 0.47876, 0.58932, 0.87400", \
                        "0.54154, 0.54749, 0.56015, 0.58492, 0.63384, 0.74425, 1.0295");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020868, 0.029440, 0.052067, 0.11195, 0.27316, 0.70464, 1.8576", \
                        "0.020863, 0.029467, 0.052081, 0.11195, 0.27311, 0.70489, 1.8578", \
                        "0.021084, 0.029550, 0.052099, 0.11190, 0.27318, 0.70488, 1.8576", \
                        "0.023383, 0.031197, 0.052771, 0.11206, 0.27312, 0.70464, 1.8579", \
                        "0.029729, 0.036521, 0.055676, 0.11283, 0.27341, 0.70496, 1.8576", \
                        "0.040562, 0.047404, 0.063547, 0.11496, 0.27370, 0.70516, 1.8580", \
                        "0.050345, 0.057879, 0.073428, 0.11927, 0.27391, 0.70558, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022724, 0.026797, 0.035905, 0.055832, 0.10402, 0.23726, 0.61127", \
                        "0.022721, 0.026792, 0.035910, 0.055847, 0.10404, 0.23732, 0.61126", \
                        "0.022702, 0.026797, 0.035919, 0.055846, 0.10404, 0.23732, 0.61125", \
                        "0.022700, 0.026802, 0.035915, 0.055859, 0.10407, 0.23732, 0.61115", \
                        "0.022733, 0.026801, 0.035929, 0.055845, 0.10407, 0.23731, 0.61121", \
                        "0.022843, 0.026947, 0.036126, 0.056134, 0.10448, 0.23773, 0.61134", \
                        "0.022833, 0.026931, 0.036076, 0.056045, 0.10426, 0.23776, 0.61217");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029626, 0.031349, 0.035834, 0.047454, 0.077848, 0.15868, 0.37430", \
                        "0.029701, 0.031407, 0.035873, 0.047489, 0.077914, 0.15875, 0.37439", \
                        "0.030237, 0.031899, 0.036318, 0.047921, 0.078401, 0.15931, 0.37496", \
                        "0.032275, 0.033866, 0.038193, 0.049727, 0.080232, 0.16119, 0.37689", \
                        "0.037293, 0.038818, 0.043019, 0.054392, 0.084826, 0.16583, 0.38159", \
                        "0.048570, 0.050001, 0.054025, 0.065161, 0.095358, 0.17624, 0.39204", \
                        "0.072801, 0.074117, 0.077963, 0.088802, 0.11856, 0.19905, 0.41471");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047999, 0.046397, 0.042252, 0.031157, 0.0011501, -0.079526, -0.29517", \
                        "0.046906, 0.045301, 0.041142, 0.030055, 0.000015303, -0.080643, -0.29630", \
                        "0.046038, 0.044429, 0.040265, 0.029160, -0.00088226, -0.081578, -0.29711", \
                        "0.045624, 0.044017, 0.039851, 0.028738, -0.0013068, -0.081956, -0.29754", \
                        "0.046729, 0.045119, 0.040954, 0.029829, -0.00020576, -0.080847, -0.29639", \
                        "0.049242, 0.047623, 0.043448, 0.032332, 0.0022824, -0.078367, -0.29391", \
                        "0.054123, 0.052509, 0.048318, 0.037182, 0.0071422, -0.073487, -0.28903");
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
                    values ("0.041023, 0.047951, 0.065558, 0.10949, 0.22360, 0.52629, 1.3340", \
                        "0.046335, 0.053206, 0.070720, 0.11466, 0.22887, 0.53168, 1.3394", \
                        "0.058522, 0.065251, 0.082553, 0.12646, 0.24086, 0.54387, 1.3517", \
                        "0.080904, 0.087749, 0.10495, 0.14860, 0.26302, 0.56624, 1.3742", \
                        "0.11886, 0.12672, 0.14446, 0.18786, 0.30202, 0.60523, 1.4136", \
                        "0.18731, 0.19737, 0.21766, 0.26085, 0.37405, 0.67701, 1.4852", \
                        "0.32308, 0.33459, 0.35791, 0.40186, 0.51327, 0.81481, 1.6225");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18531, 0.19127, 0.20397, 0.22873, 0.27755, 0.38771, 0.67235", \
                        "0.18774, 0.19371, 0.20638, 0.23113, 0.27995, 0.39012, 0.67478", \
                        "0.19878, 0.20472, 0.21739, 0.24211, 0.29092, 0.40110, 0.68575", \
                        "0.22901, 0.23495, 0.24760, 0.27233, 0.32114, 0.43133, 0.71580", \
                        "0.28970, 0.29563, 0.30830, 0.33300, 0.38181, 0.49202, 0.77661", \
                        "0.38632, 0.39227, 0.40495, 0.42976, 0.47876, 0.58932, 0.87400", \
                        "0.54154, 0.54749, 0.56015, 0.58492, 0.63384, 0.74425, 1.0295");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020868, 0.029440, 0.052067, 0.11195, 0.27316, 0.70464, 1.8576", \
                        "0.020863, 0.029467, 0.052081, 0.11195, 0.27311, 0.70489, 1.8578", \
                        "0.021084, 0.029550, 0.052099, 0.11190, 0.27318, 0.70488, 1.8576", \
                        "0.023383, 0.031197, 0.052771, 0.11206, 0.27312, 0.70464, 1.8579", \
                        "0.029729, 0.036521, 0.055676, 0.11283, 0.27341, 0.70496, 1.8576", \
                        "0.040562, 0.047404, 0.063547, 0.11496, 0.27370, 0.70516, 1.8580", \
                        "0.050345, 0.057879, 0.073428, 0.11927, 0.27391, 0.70558, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022724, 0.026797, 0.035905, 0.055832, 0.10402, 0.23726, 0.61127", \
                        "0.022721, 0.026792, 0.035910, 0.055847, 0.10404, 0.23732, 0.61126", \
                        "0.022702, 0.026797, 0.035919, 0.055846, 0.10404, 0.23732, 0.61125", \
                        "0.022700, 0.026802, 0.035915, 0.055859, 0.10407, 0.23732, 0.61115", \
                        "0.022733, 0.026801, 0.035929, 0.055845, 0.10407, 0.23731, 0.61121", \
                        "0.022843, 0.026947, 0.036126, 0.056134, 0.10448, 0.23773, 0.61134", \
                        "0.022833, 0.026931, 0.036076, 0.056045, 0.10426, 0.23776, 0.61217");
                }
            }
        }
    }
}
