/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.0092551;
        leakage_power () {
            value : 0.0092551;
            when : "!A";
        }
        leakage_power () {
            value : 0.0092550;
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
            capacitance : 0.0021119;
            rise_capacitance : 0.0021120;
            fall_capacitance : 0.0021118;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12942;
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
                    values ("0.057866, 0.065262, 0.083663, 0.13077, 0.25517, 0.58644, 1.4712", \
                        "0.062338, 0.069696, 0.088098, 0.13523, 0.25958, 0.59102, 1.4756", \
                        "0.073074, 0.080388, 0.098748, 0.14598, 0.27055, 0.60192, 1.4867", \
                        "0.093586, 0.10098, 0.11948, 0.16676, 0.29143, 0.62300, 1.5077", \
                        "0.12088, 0.12871, 0.14754, 0.19509, 0.32010, 0.65170, 1.5365", \
                        "0.14992, 0.15908, 0.17932, 0.22722, 0.35219, 0.68431, 1.5692", \
                        "0.16264, 0.17481, 0.19964, 0.25020, 0.37524, 0.70721, 1.5925");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064562, 0.070474, 0.084143, 0.11645, 0.19913, 0.41888, 1.0055", \
                        "0.070048, 0.075962, 0.089648, 0.12198, 0.20467, 0.42439, 1.0110", \
                        "0.083485, 0.089360, 0.10306, 0.13547, 0.21823, 0.43800, 1.0246", \
                        "0.11443, 0.12038, 0.13419, 0.16676, 0.24967, 0.46948, 1.0562", \
                        "0.16884, 0.17551, 0.19047, 0.22435, 0.30779, 0.52769, 1.1144", \
                        "0.25566, 0.26401, 0.28145, 0.31755, 0.40214, 0.62303, 1.2096", \
                        "0.39494, 0.40600, 0.42864, 0.47091, 0.55826, 0.77900, 1.3667");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025190, 0.034153, 0.058599, 0.12497, 0.30339, 0.77945, 2.0505", \
                        "0.025251, 0.034154, 0.058596, 0.12505, 0.30319, 0.77928, 2.0508", \
                        "0.025270, 0.034199, 0.058553, 0.12499, 0.30347, 0.77947, 2.0506", \
                        "0.026496, 0.035156, 0.059053, 0.12497, 0.30328, 0.77945, 2.0507", \
                        "0.029664, 0.037634, 0.060551, 0.12598, 0.30361, 0.77957, 2.0507", \
                        "0.037043, 0.044334, 0.064883, 0.12723, 0.30462, 0.77989, 2.0508", \
                        "0.051168, 0.058608, 0.077062, 0.13261, 0.30520, 0.78046, 2.0511");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019639, 0.025184, 0.039770, 0.079077, 0.18722, 0.47950, 1.2605", \
                        "0.019664, 0.025198, 0.039768, 0.079081, 0.18722, 0.47963, 1.2608", \
                        "0.019688, 0.025217, 0.039792, 0.079070, 0.18726, 0.47961, 1.2608", \
                        "0.020295, 0.025747, 0.040078, 0.079172, 0.18722, 0.47957, 1.2607", \
                        "0.024680, 0.029811, 0.043574, 0.081643, 0.18801, 0.47951, 1.2607", \
                        "0.033415, 0.038616, 0.051232, 0.086361, 0.19049, 0.48081, 1.2607", \
                        "0.047173, 0.053406, 0.066951, 0.098857, 0.19515, 0.48223, 1.2622");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0064688, 0.0079230, 0.011678, 0.021429, 0.047218, 0.11603, 0.29974", \
                        "0.0062972, 0.0077451, 0.011496, 0.021257, 0.047052, 0.11587, 0.29957", \
                        "0.0060334, 0.0074631, 0.011204, 0.020986, 0.046813, 0.11565, 0.29935", \
                        "0.0057817, 0.0071997, 0.010922, 0.020718, 0.046583, 0.11544, 0.29917", \
                        "0.0056995, 0.0070987, 0.010803, 0.020593, 0.046481, 0.11539, 0.29912", \
                        "0.0059796, 0.0073601, 0.011035, 0.020804, 0.046709, 0.11562, 0.29940", \
                        "0.0071385, 0.0084926, 0.012126, 0.021836, 0.047717, 0.11665, 0.30045");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011571, 0.010312, 0.0068182, -0.0027523, -0.028487, -0.097273, -0.28097", \
                        "0.011433, 0.010174, 0.0066829, -0.0028794, -0.028610, -0.097395, -0.28109", \
                        "0.011256, 0.0099915, 0.0065067, -0.0030334, -0.028746, -0.097522, -0.28122", \
                        "0.011084, 0.0098090, 0.0063326, -0.0031679, -0.028837, -0.097591, -0.28128", \
                        "0.011059, 0.0097700, 0.0062798, -0.0032009, -0.028822, -0.097539, -0.28121", \
                        "0.011386, 0.010071, 0.0065530, -0.0029346, -0.028524, -0.097206, -0.28086", \
                        "0.012561, 0.011221, 0.0076615, -0.0018619, -0.027455, -0.096116, -0.27975");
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
                    values ("0.057866, 0.065262, 0.083663, 0.13077, 0.25517, 0.58644, 1.4712", \
                        "0.062338, 0.069696, 0.088098, 0.13523, 0.25958, 0.59102, 1.4756", \
                        "0.073074, 0.080388, 0.098748, 0.14598, 0.27055, 0.60192, 1.4867", \
                        "0.093586, 0.10098, 0.11948, 0.16676, 0.29143, 0.62300, 1.5077", \
                        "0.12088, 0.12871, 0.14754, 0.19509, 0.32010, 0.65170, 1.5365", \
                        "0.14992, 0.15908, 0.17932, 0.22722, 0.35219, 0.68431, 1.5692", \
                        "0.16264, 0.17481, 0.19964, 0.25020, 0.37524, 0.70721, 1.5925");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064562, 0.070474, 0.084143, 0.11645, 0.19913, 0.41888, 1.0055", \
                        "0.070048, 0.075962, 0.089648, 0.12198, 0.20467, 0.42439, 1.0110", \
                        "0.083485, 0.089360, 0.10306, 0.13547, 0.21823, 0.43800, 1.0246", \
                        "0.11443, 0.12038, 0.13419, 0.16676, 0.24967, 0.46948, 1.0562", \
                        "0.16884, 0.17551, 0.19047, 0.22435, 0.30779, 0.52769, 1.1144", \
                        "0.25566, 0.26401, 0.28145, 0.31755, 0.40214, 0.62303, 1.2096", \
                        "0.39494, 0.40600, 0.42864, 0.47091, 0.55826, 0.77900, 1.3667");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025190, 0.034153, 0.058599, 0.12497, 0.30339, 0.77945, 2.0505", \
                        "0.025251, 0.034154, 0.058596, 0.12505, 0.30319, 0.77928, 2.0508", \
                        "0.025270, 0.034199, 0.058553, 0.12499, 0.30347, 0.77947, 2.0506", \
                        "0.026496, 0.035156, 0.059053, 0.12497, 0.30328, 0.77945, 2.0507", \
                        "0.029664, 0.037634, 0.060551, 0.12598, 0.30361, 0.77957, 2.0507", \
                        "0.037043, 0.044334, 0.064883, 0.12723, 0.30462, 0.77989, 2.0508", \
                        "0.051168, 0.058608, 0.077062, 0.13261, 0.30520, 0.78046, 2.0511");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019639, 0.025184, 0.039770, 0.079077, 0.18722, 0.47950, 1.2605", \
                        "0.019664, 0.025198, 0.039768, 0.079081, 0.18722, 0.47963, 1.2608", \
                        "0.019688, 0.025217, 0.039792, 0.079070, 0.18726, 0.47961, 1.2608", \
                        "0.020295, 0.025747, 0.040078, 0.079172, 0.18722, 0.47957, 1.2607", \
                        "0.024680, 0.029811, 0.043574, 0.081643, 0.18801, 0.47951, 1.2607", \
                        "0.033415, 0.038616, 0.051232, 0.086361, 0.19049, 0.48081, 1.2607", \
                        "0.047173, 0.053406, 0.066951, 0.098857, 0.19515, 0.48223, 1.2622");
                }
            }
        }
    }
}
