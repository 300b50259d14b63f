/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v00") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.023888;
        leakage_power () {
            value : 0.026527;
            when : "!A";
        }
        leakage_power () {
            value : 0.021250;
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
            capacitance : 0.0039355;
            rise_capacitance : 0.0042699;
            fall_capacitance : 0.0036012;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.19668;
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
                    values ("0.37414, 0.39332, 0.43155, 0.49028, 0.61337, 0.96942, 2.0062", \
                        "0.38168, 0.40103, 0.43884, 0.49759, 0.62073, 0.97681, 2.0134", \
                        "0.40044, 0.41955, 0.45739, 0.51587, 0.63901, 0.99516, 2.0319", \
                        "0.44531, 0.46433, 0.50227, 0.56045, 0.68351, 1.0396, 2.0765", \
                        "0.55103, 0.56970, 0.60741, 0.66516, 0.78812, 1.1446, 2.1813", \
                        "0.80956, 0.82812, 0.86508, 0.92251, 1.0455, 1.4018, 2.4386", \
                        "1.4455, 1.4640, 1.5007, 1.5579, 1.6805, 2.0363, 3.0735");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("5.1778, 5.1844, 5.1993, 5.2287, 5.2868, 5.4165, 5.7471", \
                        "5.1752, 5.1817, 5.1965, 5.2263, 5.2843, 5.4139, 5.7445", \
                        "5.1756, 5.1822, 5.1973, 5.2267, 5.2849, 5.4148, 5.7449", \
                        "5.1942, 5.2008, 5.2160, 5.2452, 5.3033, 5.4330, 5.7642", \
                        "5.2747, 5.2809, 5.2963, 5.3246, 5.3841, 5.5149, 5.8439", \
                        "5.5142, 5.5196, 5.5348, 5.5653, 5.6226, 5.7570, 6.0850", \
                        "6.1178, 6.1242, 6.1380, 6.1681, 6.2259, 6.3598, 6.6885");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.10722, 0.11177, 0.11772, 0.13933, 0.28667, 0.79067, 2.2655", \
                        "0.10676, 0.11135, 0.11727, 0.13912, 0.28667, 0.79064, 2.2653", \
                        "0.10618, 0.11077, 0.11684, 0.13899, 0.28663, 0.79065, 2.2654", \
                        "0.10585, 0.11020, 0.11641, 0.13877, 0.28663, 0.79059, 2.2654", \
                        "0.10445, 0.10895, 0.11527, 0.13819, 0.28678, 0.79061, 2.2652", \
                        "0.10219, 0.10721, 0.11356, 0.13742, 0.28678, 0.79073, 2.2653", \
                        "0.10046, 0.10601, 0.11253, 0.13705, 0.28680, 0.79098, 2.2655");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036558, 0.040014, 0.048510, 0.068628, 0.11906, 0.26114, 0.69572", \
                        "0.036531, 0.039998, 0.048473, 0.068620, 0.11909, 0.26114, 0.69605", \
                        "0.036546, 0.040013, 0.048500, 0.068681, 0.11909, 0.26115, 0.69606", \
                        "0.036547, 0.040014, 0.048480, 0.068624, 0.11908, 0.26109, 0.69598", \
                        "0.036555, 0.040011, 0.048501, 0.068668, 0.11904, 0.26115, 0.69569", \
                        "0.036580, 0.039988, 0.048494, 0.068668, 0.11910, 0.26113, 0.69588", \
                        "0.036629, 0.040006, 0.048468, 0.068670, 0.11911, 0.26115, 0.69551");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.055830, 0.057060, 0.061176, 0.074107, 0.11245, 0.22416, 0.54842", \
                        "0.055576, 0.056815, 0.060913, 0.073864, 0.11222, 0.22393, 0.54818", \
                        "0.055324, 0.056558, 0.060684, 0.073617, 0.11197, 0.22369, 0.54795", \
                        "0.055258, 0.056485, 0.060639, 0.073559, 0.11189, 0.22362, 0.54788", \
                        "0.055576, 0.056831, 0.060987, 0.073896, 0.11223, 0.22398, 0.54824", \
                        "0.058623, 0.059899, 0.064084, 0.077007, 0.11532, 0.22702, 0.55133", \
                        "0.071442, 0.072736, 0.076909, 0.089821, 0.12805, 0.23955, 0.56394");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.16936, 0.16789, 0.16359, 0.15078, 0.11302, 0.0024272, -0.32145", \
                        "0.16863, 0.16714, 0.16284, 0.15007, 0.11230, 0.0017018, -0.32217", \
                        "0.16731, 0.16584, 0.16154, 0.14876, 0.11102, 0.00042414, -0.32347", \
                        "0.16534, 0.16387, 0.15954, 0.14678, 0.10902, -0.0015824, -0.32545", \
                        "0.16303, 0.16154, 0.15721, 0.14444, 0.10667, -0.0039010, -0.32784", \
                        "0.16100, 0.15951, 0.15517, 0.14237, 0.10459, -0.0059323, -0.32984", \
                        "0.15939, 0.15791, 0.15356, 0.14080, 0.10304, -0.0076020, -0.33146");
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
                    values ("0.37414, 0.39332, 0.43155, 0.49028, 0.61337, 0.96942, 2.0062", \
                        "0.38168, 0.40103, 0.43884, 0.49759, 0.62073, 0.97681, 2.0134", \
                        "0.40044, 0.41955, 0.45739, 0.51587, 0.63901, 0.99516, 2.0319", \
                        "0.44531, 0.46433, 0.50227, 0.56045, 0.68351, 1.0396, 2.0765", \
                        "0.55103, 0.56970, 0.60741, 0.66516, 0.78812, 1.1446, 2.1813", \
                        "0.80956, 0.82812, 0.86508, 0.92251, 1.0455, 1.4018, 2.4386", \
                        "1.4455, 1.4640, 1.5007, 1.5579, 1.6805, 2.0363, 3.0735");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("5.1778, 5.1844, 5.1993, 5.2287, 5.2868, 5.4165, 5.7471", \
                        "5.1752, 5.1817, 5.1965, 5.2263, 5.2843, 5.4139, 5.7445", \
                        "5.1756, 5.1822, 5.1973, 5.2267, 5.2849, 5.4148, 5.7449", \
                        "5.1942, 5.2008, 5.2160, 5.2452, 5.3033, 5.4330, 5.7642", \
                        "5.2747, 5.2809, 5.2963, 5.3246, 5.3841, 5.5149, 5.8439", \
                        "5.5142, 5.5196, 5.5348, 5.5653, 5.6226, 5.7570, 6.0850", \
                        "6.1178, 6.1242, 6.1380, 6.1681, 6.2259, 6.3598, 6.6885");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.10722, 0.11177, 0.11772, 0.13933, 0.28667, 0.79067, 2.2655", \
                        "0.10676, 0.11135, 0.11727, 0.13912, 0.28667, 0.79064, 2.2653", \
                        "0.10618, 0.11077, 0.11684, 0.13899, 0.28663, 0.79065, 2.2654", \
                        "0.10585, 0.11020, 0.11641, 0.13877, 0.28663, 0.79059, 2.2654", \
                        "0.10445, 0.10895, 0.11527, 0.13819, 0.28678, 0.79061, 2.2652", \
                        "0.10219, 0.10721, 0.11356, 0.13742, 0.28678, 0.79073, 2.2653", \
                        "0.10046, 0.10601, 0.11253, 0.13705, 0.28680, 0.79098, 2.2655");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036558, 0.040014, 0.048510, 0.068628, 0.11906, 0.26114, 0.69572", \
                        "0.036531, 0.039998, 0.048473, 0.068620, 0.11909, 0.26114, 0.69605", \
                        "0.036546, 0.040013, 0.048500, 0.068681, 0.11909, 0.26115, 0.69606", \
                        "0.036547, 0.040014, 0.048480, 0.068624, 0.11908, 0.26109, 0.69598", \
                        "0.036555, 0.040011, 0.048501, 0.068668, 0.11904, 0.26115, 0.69569", \
                        "0.036580, 0.039988, 0.048494, 0.068668, 0.11910, 0.26113, 0.69588", \
                        "0.036629, 0.040006, 0.048468, 0.068670, 0.11911, 0.26115, 0.69551");
                }
            }
        }
    }
}
