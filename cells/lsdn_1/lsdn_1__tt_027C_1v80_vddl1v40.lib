/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v40") {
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
    operating_conditions ("tt_027C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v40";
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
        cell_leakage_power : 0.0044955;
        leakage_power () {
            value : 0.0040380;
            when : "!A";
        }
        leakage_power () {
            value : 0.0049531;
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
            capacitance : 0.0019250;
            rise_capacitance : 0.0019254;
            fall_capacitance : 0.0019246;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.072102;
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
                    values ("0.075241, 0.087931, 0.12036, 0.20527, 0.43111, 1.0341, 2.6445", \
                        "0.079902, 0.092610, 0.12522, 0.21021, 0.43608, 1.0391, 2.6494", \
                        "0.090774, 0.10345, 0.13616, 0.22147, 0.44754, 1.0506, 2.6609", \
                        "0.11081, 0.12345, 0.15612, 0.24172, 0.46803, 1.0712, 2.6816", \
                        "0.13640, 0.14926, 0.18229, 0.26848, 0.49501, 1.0984, 2.7088", \
                        "0.16198, 0.17520, 0.20834, 0.29433, 0.52200, 1.1256, 2.7361", \
                        "0.16009, 0.17473, 0.20915, 0.29524, 0.52242, 1.1271, 2.7377");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11522, 0.12379, 0.14351, 0.18998, 0.30866, 0.62432, 1.4671", \
                        "0.12218, 0.13073, 0.15048, 0.19698, 0.31562, 0.63128, 1.4741", \
                        "0.13971, 0.14827, 0.16801, 0.21452, 0.33323, 0.64887, 1.4916", \
                        "0.18206, 0.19060, 0.21039, 0.25698, 0.37572, 0.69140, 1.5342", \
                        "0.28161, 0.29017, 0.31001, 0.35680, 0.47575, 0.79151, 1.6343", \
                        "0.49930, 0.50865, 0.52976, 0.57768, 0.69687, 1.0127, 1.8555", \
                        "0.92934, 0.94108, 0.96579, 1.0176, 1.1392, 1.4557, 2.2982");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042616, 0.058975, 0.10320, 0.22160, 0.53836, 1.3843, 3.6431", \
                        "0.042714, 0.059039, 0.10315, 0.22162, 0.53833, 1.3843, 3.6429", \
                        "0.042717, 0.059080, 0.10315, 0.22165, 0.53847, 1.3842, 3.6431", \
                        "0.043481, 0.059503, 0.10330, 0.22172, 0.53851, 1.3843, 3.6430", \
                        "0.044919, 0.060909, 0.10469, 0.22259, 0.53848, 1.3843, 3.6429", \
                        "0.048308, 0.063347, 0.10585, 0.22351, 0.53983, 1.3844, 3.6431", \
                        "0.057879, 0.071066, 0.11037, 0.22469, 0.54068, 1.3861, 3.6432");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030106, 0.038098, 0.058925, 0.11505, 0.27024, 0.69047, 1.8134", \
                        "0.030136, 0.038111, 0.058919, 0.11505, 0.27027, 0.69034, 1.8135", \
                        "0.030129, 0.038109, 0.058961, 0.11504, 0.27026, 0.69046, 1.8134", \
                        "0.030205, 0.038160, 0.059002, 0.11504, 0.27027, 0.69033, 1.8137", \
                        "0.030348, 0.038359, 0.059044, 0.11510, 0.27023, 0.69046, 1.8133", \
                        "0.035044, 0.042820, 0.062809, 0.11705, 0.27053, 0.69042, 1.8136", \
                        "0.048609, 0.055918, 0.074364, 0.12557, 0.27519, 0.69173, 1.8135");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0036537, 0.0045152, 0.0067412, 0.012589, 0.028170, 0.069781, 0.18084", \
                        "0.0035958, 0.0044566, 0.0066902, 0.012549, 0.028134, 0.069744, 0.18080", \
                        "0.0034777, 0.0043356, 0.0065790, 0.012462, 0.028060, 0.069674, 0.18073", \
                        "0.0033295, 0.0041827, 0.0064260, 0.012323, 0.027944, 0.069567, 0.18063", \
                        "0.0031740, 0.0040230, 0.0062597, 0.012163, 0.027804, 0.069445, 0.18052", \
                        "0.0030524, 0.0038950, 0.0061262, 0.012025, 0.027676, 0.069338, 0.18043", \
                        "0.0029694, 0.0038075, 0.0060310, 0.011923, 0.027575, 0.069251, 0.18038");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0073530, 0.0065865, 0.0044587, -0.0013499, -0.016932, -0.058550, -0.16968", \
                        "0.0072613, 0.0064946, 0.0043688, -0.0014375, -0.017019, -0.058637, -0.16977", \
                        "0.0071587, 0.0063913, 0.0042666, -0.0015348, -0.017114, -0.058734, -0.16986", \
                        "0.0070589, 0.0062880, 0.0041660, -0.0016221, -0.017192, -0.058808, -0.16994", \
                        "0.0069461, 0.0061722, 0.0040567, -0.0017098, -0.017257, -0.058861, -0.16999", \
                        "0.0068414, 0.0060622, 0.0039468, -0.0018053, -0.017320, -0.058906, -0.17002", \
                        "0.0067654, 0.0059795, 0.0038552, -0.0018929, -0.017389, -0.058946, -0.17005");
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
                    values ("0.075241, 0.087931, 0.12036, 0.20527, 0.43111, 1.0341, 2.6445", \
                        "0.079902, 0.092610, 0.12522, 0.21021, 0.43608, 1.0391, 2.6494", \
                        "0.090774, 0.10345, 0.13616, 0.22147, 0.44754, 1.0506, 2.6609", \
                        "0.11081, 0.12345, 0.15612, 0.24172, 0.46803, 1.0712, 2.6816", \
                        "0.13640, 0.14926, 0.18229, 0.26848, 0.49501, 1.0984, 2.7088", \
                        "0.16198, 0.17520, 0.20834, 0.29433, 0.52200, 1.1256, 2.7361", \
                        "0.16009, 0.17473, 0.20915, 0.29524, 0.52242, 1.1271, 2.7377");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11522, 0.12379, 0.14351, 0.18998, 0.30866, 0.62432, 1.4671", \
                        "0.12218, 0.13073, 0.15048, 0.19698, 0.31562, 0.63128, 1.4741", \
                        "0.13971, 0.14827, 0.16801, 0.21452, 0.33323, 0.64887, 1.4916", \
                        "0.18206, 0.19060, 0.21039, 0.25698, 0.37572, 0.69140, 1.5342", \
                        "0.28161, 0.29017, 0.31001, 0.35680, 0.47575, 0.79151, 1.6343", \
                        "0.49930, 0.50865, 0.52976, 0.57768, 0.69687, 1.0127, 1.8555", \
                        "0.92934, 0.94108, 0.96579, 1.0176, 1.1392, 1.4557, 2.2982");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042616, 0.058975, 0.10320, 0.22160, 0.53836, 1.3843, 3.6431", \
                        "0.042714, 0.059039, 0.10315, 0.22162, 0.53833, 1.3843, 3.6429", \
                        "0.042717, 0.059080, 0.10315, 0.22165, 0.53847, 1.3842, 3.6431", \
                        "0.043481, 0.059503, 0.10330, 0.22172, 0.53851, 1.3843, 3.6430", \
                        "0.044919, 0.060909, 0.10469, 0.22259, 0.53848, 1.3843, 3.6429", \
                        "0.048308, 0.063347, 0.10585, 0.22351, 0.53983, 1.3844, 3.6431", \
                        "0.057879, 0.071066, 0.11037, 0.22469, 0.54068, 1.3861, 3.6432");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030106, 0.038098, 0.058925, 0.11505, 0.27024, 0.69047, 1.8134", \
                        "0.030136, 0.038111, 0.058919, 0.11505, 0.27027, 0.69034, 1.8135", \
                        "0.030129, 0.038109, 0.058961, 0.11504, 0.27026, 0.69046, 1.8134", \
                        "0.030205, 0.038160, 0.059002, 0.11504, 0.27027, 0.69033, 1.8137", \
                        "0.030348, 0.038359, 0.059044, 0.11510, 0.27023, 0.69046, 1.8133", \
                        "0.035044, 0.042820, 0.062809, 0.11705, 0.27053, 0.69042, 1.8136", \
                        "0.048609, 0.055918, 0.074364, 0.12557, 0.27519, 0.69173, 1.8135");
                }
            }
        }
    }
}
