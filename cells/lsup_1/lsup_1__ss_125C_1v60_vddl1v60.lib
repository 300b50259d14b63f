/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v60") {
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
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.12261;
        leakage_power () {
            value : 0.12157;
            when : "!A";
        }
        leakage_power () {
            value : 0.12365;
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
            capacitance : 0.0046238;
            rise_capacitance : 0.0046244;
            fall_capacitance : 0.0046232;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.089012;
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
                    values ("0.069219, 0.080804, 0.10979, 0.18167, 0.36816, 0.86334, 2.1852", \
                        "0.074689, 0.086214, 0.11522, 0.18720, 0.37374, 0.86894, 2.1909", \
                        "0.087367, 0.098826, 0.12781, 0.20001, 0.38679, 0.88211, 2.2041", \
                        "0.11380, 0.12516, 0.15404, 0.22632, 0.41339, 0.90905, 2.2311", \
                        "0.15812, 0.17002, 0.19945, 0.27211, 0.45944, 0.95536, 2.2776", \
                        "0.23327, 0.24640, 0.27720, 0.35047, 0.53846, 1.0347, 2.3572", \
                        "0.37026, 0.38715, 0.42181, 0.49641, 0.68399, 1.1809, 2.5036");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37324, 0.38553, 0.41121, 0.46082, 0.55874, 0.77984, 1.3503", \
                        "0.37246, 0.38472, 0.41035, 0.45996, 0.55788, 0.77899, 1.3494", \
                        "0.37981, 0.39203, 0.41762, 0.46719, 0.56509, 0.78617, 1.3567", \
                        "0.40833, 0.42058, 0.44616, 0.49567, 0.59355, 0.81471, 1.3851", \
                        "0.47574, 0.48796, 0.51352, 0.56302, 0.66089, 0.88206, 1.4525", \
                        "0.58964, 0.60193, 0.62749, 0.67696, 0.77480, 0.99591, 1.5665", \
                        "0.76631, 0.77863, 0.80432, 0.85402, 0.95243, 1.1747, 1.7460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037724, 0.051990, 0.089052, 0.18645, 0.44768, 1.1494, 3.0252", \
                        "0.037644, 0.051998, 0.089154, 0.18618, 0.44758, 1.1494, 3.0253", \
                        "0.037692, 0.052026, 0.089020, 0.18617, 0.44753, 1.1494, 3.0252", \
                        "0.038493, 0.052382, 0.089112, 0.18621, 0.44771, 1.1494, 3.0252", \
                        "0.041625, 0.055330, 0.091307, 0.18703, 0.44771, 1.1495, 3.0254", \
                        "0.049801, 0.062073, 0.095622, 0.18926, 0.44853, 1.1496, 3.0254", \
                        "0.070582, 0.080226, 0.10737, 0.19306, 0.44958, 1.1507, 3.0257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047540, 0.055252, 0.072568, 0.11220, 0.21026, 0.48095, 1.2372", \
                        "0.047520, 0.055187, 0.072569, 0.11224, 0.21028, 0.48095, 1.2372", \
                        "0.047515, 0.055171, 0.072542, 0.11223, 0.21032, 0.48089, 1.2374", \
                        "0.047516, 0.055136, 0.072647, 0.11226, 0.21031, 0.48081, 1.2376", \
                        "0.047522, 0.055171, 0.072664, 0.11226, 0.21025, 0.48082, 1.2375", \
                        "0.047720, 0.055233, 0.072758, 0.11235, 0.21041, 0.48091, 1.2372", \
                        "0.047841, 0.055567, 0.073065, 0.11297, 0.21142, 0.48273, 1.2382");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020627, 0.021760, 0.024756, 0.032467, 0.052873, 0.10722, 0.25238", \
                        "0.020535, 0.021682, 0.024663, 0.032390, 0.052803, 0.10718, 0.25230", \
                        "0.020457, 0.021586, 0.024568, 0.032317, 0.052755, 0.10716, 0.25229", \
                        "0.020604, 0.021726, 0.024692, 0.032463, 0.052953, 0.10736, 0.25253", \
                        "0.021874, 0.022973, 0.025901, 0.033673, 0.054182, 0.10865, 0.25381", \
                        "0.025474, 0.026540, 0.029426, 0.037153, 0.057649, 0.11217, 0.25738", \
                        "0.034250, 0.035276, 0.038096, 0.045748, 0.066195, 0.12072, 0.26600");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036003, 0.034990, 0.032280, 0.024877, 0.0047115, -0.049529, -0.19470", \
                        "0.035059, 0.034043, 0.031327, 0.023924, 0.0037684, -0.050538, -0.19565", \
                        "0.034103, 0.033087, 0.030362, 0.022953, 0.0027679, -0.051506, -0.19664", \
                        "0.033398, 0.032386, 0.029654, 0.022229, 0.0020511, -0.052239, -0.19738", \
                        "0.033306, 0.032284, 0.029545, 0.022127, 0.0019416, -0.052319, -0.19744", \
                        "0.033851, 0.032834, 0.030095, 0.022671, 0.0024823, -0.051787, -0.19691", \
                        "0.035530, 0.034502, 0.031766, 0.024333, 0.0041541, -0.050116, -0.19522");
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
                    values ("0.069219, 0.080804, 0.10979, 0.18167, 0.36816, 0.86334, 2.1852", \
                        "0.074689, 0.086214, 0.11522, 0.18720, 0.37374, 0.86894, 2.1909", \
                        "0.087367, 0.098826, 0.12781, 0.20001, 0.38679, 0.88211, 2.2041", \
                        "0.11380, 0.12516, 0.15404, 0.22632, 0.41339, 0.90905, 2.2311", \
                        "0.15812, 0.17002, 0.19945, 0.27211, 0.45944, 0.95536, 2.2776", \
                        "0.23327, 0.24640, 0.27720, 0.35047, 0.53846, 1.0347, 2.3572", \
                        "0.37026, 0.38715, 0.42181, 0.49641, 0.68399, 1.1809, 2.5036");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37324, 0.38553, 0.41121, 0.46082, 0.55874, 0.77984, 1.3503", \
                        "0.37246, 0.38472, 0.41035, 0.45996, 0.55788, 0.77899, 1.3494", \
                        "0.37981, 0.39203, 0.41762, 0.46719, 0.56509, 0.78617, 1.3567", \
                        "0.40833, 0.42058, 0.44616, 0.49567, 0.59355, 0.81471, 1.3851", \
                        "0.47574, 0.48796, 0.51352, 0.56302, 0.66089, 0.88206, 1.4525", \
                        "0.58964, 0.60193, 0.62749, 0.67696, 0.77480, 0.99591, 1.5665", \
                        "0.76631, 0.77863, 0.80432, 0.85402, 0.95243, 1.1747, 1.7460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037724, 0.051990, 0.089052, 0.18645, 0.44768, 1.1494, 3.0252", \
                        "0.037644, 0.051998, 0.089154, 0.18618, 0.44758, 1.1494, 3.0253", \
                        "0.037692, 0.052026, 0.089020, 0.18617, 0.44753, 1.1494, 3.0252", \
                        "0.038493, 0.052382, 0.089112, 0.18621, 0.44771, 1.1494, 3.0252", \
                        "0.041625, 0.055330, 0.091307, 0.18703, 0.44771, 1.1495, 3.0254", \
                        "0.049801, 0.062073, 0.095622, 0.18926, 0.44853, 1.1496, 3.0254", \
                        "0.070582, 0.080226, 0.10737, 0.19306, 0.44958, 1.1507, 3.0257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047540, 0.055252, 0.072568, 0.11220, 0.21026, 0.48095, 1.2372", \
                        "0.047520, 0.055187, 0.072569, 0.11224, 0.21028, 0.48095, 1.2372", \
                        "0.047515, 0.055171, 0.072542, 0.11223, 0.21032, 0.48089, 1.2374", \
                        "0.047516, 0.055136, 0.072647, 0.11226, 0.21031, 0.48081, 1.2376", \
                        "0.047522, 0.055171, 0.072664, 0.11226, 0.21025, 0.48082, 1.2375", \
                        "0.047720, 0.055233, 0.072758, 0.11235, 0.21041, 0.48091, 1.2372", \
                        "0.047841, 0.055567, 0.073065, 0.11297, 0.21142, 0.48273, 1.2382");
                }
            }
        }
    }
}
