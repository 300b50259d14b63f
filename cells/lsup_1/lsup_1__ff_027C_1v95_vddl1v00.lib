/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v00") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.034888;
        leakage_power () {
            value : 0.038927;
            when : "!A";
        }
        leakage_power () {
            value : 0.030849;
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
            capacitance : 0.0045499;
            rise_capacitance : 0.0045472;
            fall_capacitance : 0.0045527;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14602;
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
                    values ("0.13466, 0.14737, 0.17382, 0.22126, 0.33458, 0.63720, 1.4451", \
                        "0.14208, 0.15476, 0.18111, 0.22865, 0.34193, 0.64459, 1.4525", \
                        "0.15999, 0.17270, 0.19909, 0.24654, 0.35980, 0.66253, 1.4705", \
                        "0.20413, 0.21675, 0.24312, 0.29048, 0.40368, 0.70639, 1.5144", \
                        "0.31435, 0.32693, 0.35302, 0.40015, 0.51302, 0.81573, 1.6238", \
                        "0.58566, 0.59771, 0.62283, 0.66900, 0.78109, 1.0831, 1.8910", \
                        "1.2058, 1.2179, 1.2426, 1.2878, 1.3983, 1.6987, 2.5056");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67974, 0.68566, 0.69844, 0.72319, 0.77215, 0.88252, 1.1671", \
                        "0.68464, 0.69063, 0.70334, 0.72816, 0.77701, 0.88743, 1.1720", \
                        "0.69847, 0.70435, 0.71710, 0.74194, 0.79094, 0.90133, 1.1860", \
                        "0.73613, 0.74212, 0.75481, 0.77960, 0.82857, 0.93899, 1.2236", \
                        "0.83264, 0.83861, 0.85129, 0.87607, 0.92490, 1.0351, 1.3199", \
                        "1.0642, 1.0701, 1.0828, 1.1077, 1.1568, 1.2670, 1.5512", \
                        "1.6107, 1.6166, 1.6293, 1.6543, 1.7034, 1.8138, 2.0984");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052213, 0.061554, 0.078791, 0.12241, 0.27391, 0.70489, 1.8582", \
                        "0.052207, 0.061511, 0.078729, 0.12237, 0.27419, 0.70495, 1.8584", \
                        "0.052165, 0.061572, 0.078729, 0.12237, 0.27388, 0.70520, 1.8584", \
                        "0.052059, 0.061426, 0.078577, 0.12236, 0.27389, 0.70521, 1.8584", \
                        "0.051730, 0.060995, 0.078092, 0.12220, 0.27404, 0.70491, 1.8580", \
                        "0.050094, 0.059416, 0.076692, 0.12190, 0.27418, 0.70501, 1.8584", \
                        "0.055120, 0.063200, 0.078617, 0.12239, 0.27410, 0.70556, 1.8584");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023490, 0.027581, 0.036640, 0.056396, 0.10432, 0.23738, 0.61116", \
                        "0.023496, 0.027590, 0.036671, 0.056414, 0.10433, 0.23738, 0.61117", \
                        "0.023503, 0.027563, 0.036670, 0.056414, 0.10435, 0.23738, 0.61128", \
                        "0.023484, 0.027587, 0.036672, 0.056423, 0.10435, 0.23738, 0.61120", \
                        "0.023499, 0.027590, 0.036673, 0.056431, 0.10436, 0.23737, 0.61128", \
                        "0.023540, 0.027588, 0.036690, 0.056433, 0.10436, 0.23739, 0.61118", \
                        "0.023535, 0.027597, 0.036692, 0.056445, 0.10436, 0.23739, 0.61122");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043769, 0.045078, 0.048995, 0.060097, 0.090382, 0.17130, 0.38709", \
                        "0.043668, 0.044988, 0.048898, 0.060023, 0.090270, 0.17121, 0.38689", \
                        "0.043714, 0.045030, 0.048944, 0.060066, 0.090333, 0.17125, 0.38696", \
                        "0.044613, 0.045930, 0.049833, 0.060938, 0.091186, 0.17211, 0.38784", \
                        "0.048849, 0.050175, 0.054083, 0.065157, 0.095319, 0.17622, 0.39198", \
                        "0.063089, 0.064414, 0.068280, 0.079216, 0.10914, 0.18987, 0.40562", \
                        "0.096414, 0.097693, 0.10148, 0.11221, 0.14173, 0.22193, 0.43744");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069176, 0.067528, 0.063291, 0.052113, 0.022085, -0.058475, -0.27403", \
                        "0.068691, 0.067048, 0.062797, 0.051631, 0.021566, -0.058961, -0.27451", \
                        "0.067935, 0.066290, 0.062042, 0.050856, 0.020840, -0.059719, -0.27522", \
                        "0.067070, 0.065433, 0.061169, 0.049984, 0.019940, -0.060608, -0.27614", \
                        "0.066312, 0.064660, 0.060411, 0.049220, 0.019213, -0.061342, -0.27689", \
                        "0.065674, 0.064052, 0.059795, 0.048592, 0.018629, -0.061961, -0.27751", \
                        "0.065690, 0.064043, 0.059816, 0.048658, 0.018651, -0.061892, -0.27741");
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
                    values ("0.13466, 0.14737, 0.17382, 0.22126, 0.33458, 0.63720, 1.4451", \
                        "0.14208, 0.15476, 0.18111, 0.22865, 0.34193, 0.64459, 1.4525", \
                        "0.15999, 0.17270, 0.19909, 0.24654, 0.35980, 0.66253, 1.4705", \
                        "0.20413, 0.21675, 0.24312, 0.29048, 0.40368, 0.70639, 1.5144", \
                        "0.31435, 0.32693, 0.35302, 0.40015, 0.51302, 0.81573, 1.6238", \
                        "0.58566, 0.59771, 0.62283, 0.66900, 0.78109, 1.0831, 1.8910", \
                        "1.2058, 1.2179, 1.2426, 1.2878, 1.3983, 1.6987, 2.5056");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67974, 0.68566, 0.69844, 0.72319, 0.77215, 0.88252, 1.1671", \
                        "0.68464, 0.69063, 0.70334, 0.72816, 0.77701, 0.88743, 1.1720", \
                        "0.69847, 0.70435, 0.71710, 0.74194, 0.79094, 0.90133, 1.1860", \
                        "0.73613, 0.74212, 0.75481, 0.77960, 0.82857, 0.93899, 1.2236", \
                        "0.83264, 0.83861, 0.85129, 0.87607, 0.92490, 1.0351, 1.3199", \
                        "1.0642, 1.0701, 1.0828, 1.1077, 1.1568, 1.2670, 1.5512", \
                        "1.6107, 1.6166, 1.6293, 1.6543, 1.7034, 1.8138, 2.0984");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052213, 0.061554, 0.078791, 0.12241, 0.27391, 0.70489, 1.8582", \
                        "0.052207, 0.061511, 0.078729, 0.12237, 0.27419, 0.70495, 1.8584", \
                        "0.052165, 0.061572, 0.078729, 0.12237, 0.27388, 0.70520, 1.8584", \
                        "0.052059, 0.061426, 0.078577, 0.12236, 0.27389, 0.70521, 1.8584", \
                        "0.051730, 0.060995, 0.078092, 0.12220, 0.27404, 0.70491, 1.8580", \
                        "0.050094, 0.059416, 0.076692, 0.12190, 0.27418, 0.70501, 1.8584", \
                        "0.055120, 0.063200, 0.078617, 0.12239, 0.27410, 0.70556, 1.8584");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023490, 0.027581, 0.036640, 0.056396, 0.10432, 0.23738, 0.61116", \
                        "0.023496, 0.027590, 0.036671, 0.056414, 0.10433, 0.23738, 0.61117", \
                        "0.023503, 0.027563, 0.036670, 0.056414, 0.10435, 0.23738, 0.61128", \
                        "0.023484, 0.027587, 0.036672, 0.056423, 0.10435, 0.23738, 0.61120", \
                        "0.023499, 0.027590, 0.036673, 0.056431, 0.10436, 0.23737, 0.61128", \
                        "0.023540, 0.027588, 0.036690, 0.056433, 0.10436, 0.23739, 0.61118", \
                        "0.023535, 0.027597, 0.036692, 0.056445, 0.10436, 0.23739, 0.61122");
                }
            }
        }
    }
}
