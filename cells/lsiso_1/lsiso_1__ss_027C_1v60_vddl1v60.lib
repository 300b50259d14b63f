/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v60";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.015856;
        leakage_power () {
            value : 0.014388;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.014388;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.016932;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017714;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0045498;
            rise_capacitance : 0.0045498;
            fall_capacitance : 0.0045499;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021649;
            rise_capacitance : 0.0021597;
            fall_capacitance : 0.0021700;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.032100;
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
                    values ("0.15046, 0.17886, 0.25283, 0.44651, 0.95868, 2.3241, 5.9695", \
                        "0.15591, 0.18428, 0.25842, 0.45235, 0.96464, 2.3301, 5.9755", \
                        "0.16778, 0.19615, 0.27058, 0.46529, 0.97822, 2.3439, 5.9893", \
                        "0.19355, 0.22178, 0.29622, 0.49155, 1.0055, 2.3719, 6.0176", \
                        "0.24173, 0.26981, 0.34389, 0.53920, 1.0540, 2.4214, 6.0676", \
                        "0.32983, 0.35787, 0.43188, 0.62715, 1.1420, 2.5103, 6.1574", \
                        "0.50285, 0.53082, 0.60423, 0.79897, 1.3140, 2.6826, 6.3306");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42157, 0.43231, 0.45544, 0.50150, 0.59488, 0.80820, 1.3592", \
                        "0.42063, 0.43135, 0.45447, 0.50057, 0.59398, 0.80735, 1.3584", \
                        "0.42899, 0.43975, 0.46278, 0.50886, 0.60227, 0.81566, 1.3667", \
                        "0.46143, 0.47208, 0.49509, 0.54110, 0.63448, 0.84788, 1.3989", \
                        "0.54531, 0.55591, 0.57890, 0.62487, 0.71825, 0.93170, 1.4827", \
                        "0.71250, 0.72308, 0.74608, 0.79199, 0.88534, 1.0987, 1.6498", \
                        "1.0134, 1.0241, 1.0472, 1.0934, 1.1873, 1.4013, 1.9523");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12341, 0.15905, 0.25417, 0.50676, 1.1796, 2.9772, 7.7779", \
                        "0.12336, 0.15911, 0.25415, 0.50679, 1.1796, 2.9773, 7.7779", \
                        "0.12332, 0.15898, 0.25407, 0.50680, 1.1796, 2.9772, 7.7779", \
                        "0.12328, 0.15892, 0.25406, 0.50674, 1.1796, 2.9773, 7.7779", \
                        "0.12404, 0.15949, 0.25427, 0.50673, 1.1796, 2.9773, 7.7778", \
                        "0.12573, 0.16077, 0.25536, 0.50754, 1.1796, 2.9773, 7.7779", \
                        "0.12924, 0.16294, 0.25604, 0.50820, 1.1805, 2.9774, 7.7779");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054870, 0.061123, 0.076952, 0.11464, 0.20939, 0.47029, 1.1981", \
                        "0.054875, 0.061332, 0.076843, 0.11460, 0.20938, 0.47024, 1.1982", \
                        "0.054864, 0.061198, 0.077011, 0.11465, 0.20940, 0.47025, 1.1981", \
                        "0.054885, 0.061370, 0.077021, 0.11469, 0.20936, 0.47030, 1.1979", \
                        "0.054860, 0.061372, 0.076976, 0.11464, 0.20937, 0.47012, 1.1982", \
                        "0.054830, 0.061267, 0.077003, 0.11464, 0.20937, 0.47027, 1.1978", \
                        "0.055353, 0.061610, 0.077494, 0.11537, 0.21050, 0.47105, 1.1978");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018816, 0.019941, 0.022866, 0.030544, 0.050910, 0.10305, 0.22184", \
                        "0.018726, 0.019853, 0.022788, 0.030477, 0.050848, 0.10300, 0.22183", \
                        "0.018659, 0.019783, 0.022732, 0.030452, 0.050850, 0.10303, 0.22195", \
                        "0.018813, 0.019938, 0.022882, 0.030627, 0.051071, 0.10334, 0.22250", \
                        "0.019816, 0.020924, 0.023858, 0.031610, 0.052084, 0.10456, 0.22438", \
                        "0.022666, 0.023771, 0.026694, 0.034420, 0.054909, 0.10779, 0.22925", \
                        "0.029615, 0.030710, 0.033600, 0.041300, 0.061779, 0.11532, 0.24051");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032378, 0.031411, 0.028742, 0.021326, 0.0010890, -0.053228, -0.19837", \
                        "0.031538, 0.030567, 0.027896, 0.020478, 0.00024958, -0.054068, -0.19920", \
                        "0.030700, 0.029728, 0.027045, 0.019621, -0.00060723, -0.054919, -0.20005", \
                        "0.030076, 0.029097, 0.026406, 0.018975, -0.0012571, -0.055569, -0.20070", \
                        "0.029764, 0.028785, 0.026098, 0.018655, -0.0015739, -0.055881, -0.20101", \
                        "0.030044, 0.029057, 0.026365, 0.018921, -0.0013170, -0.055622, -0.20075", \
                        "0.030889, 0.029907, 0.027204, 0.019764, -0.00047448, -0.054781, -0.19990");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15046, 0.17886, 0.25283, 0.44651, 0.95868, 2.3241, 5.9695", \
                        "0.15591, 0.18428, 0.25842, 0.45235, 0.96464, 2.3301, 5.9755", \
                        "0.16778, 0.19615, 0.27058, 0.46529, 0.97822, 2.3439, 5.9893", \
                        "0.19355, 0.22178, 0.29622, 0.49155, 1.0055, 2.3719, 6.0176", \
                        "0.24173, 0.26981, 0.34389, 0.53920, 1.0540, 2.4214, 6.0676", \
                        "0.32983, 0.35787, 0.43188, 0.62715, 1.1420, 2.5103, 6.1574", \
                        "0.50285, 0.53082, 0.60423, 0.79897, 1.3140, 2.6826, 6.3306");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42157, 0.43231, 0.45544, 0.50150, 0.59488, 0.80820, 1.3592", \
                        "0.42063, 0.43135, 0.45447, 0.50057, 0.59398, 0.80735, 1.3584", \
                        "0.42899, 0.43975, 0.46278, 0.50886, 0.60227, 0.81566, 1.3667", \
                        "0.46143, 0.47208, 0.49509, 0.54110, 0.63448, 0.84788, 1.3989", \
                        "0.54531, 0.55591, 0.57890, 0.62487, 0.71825, 0.93170, 1.4827", \
                        "0.71250, 0.72308, 0.74608, 0.79199, 0.88534, 1.0987, 1.6498", \
                        "1.0134, 1.0241, 1.0472, 1.0934, 1.1873, 1.4013, 1.9523");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12341, 0.15905, 0.25417, 0.50676, 1.1796, 2.9772, 7.7779", \
                        "0.12336, 0.15911, 0.25415, 0.50679, 1.1796, 2.9773, 7.7779", \
                        "0.12332, 0.15898, 0.25407, 0.50680, 1.1796, 2.9772, 7.7779", \
                        "0.12328, 0.15892, 0.25406, 0.50674, 1.1796, 2.9773, 7.7779", \
                        "0.12404, 0.15949, 0.25427, 0.50673, 1.1796, 2.9773, 7.7778", \
                        "0.12573, 0.16077, 0.25536, 0.50754, 1.1796, 2.9773, 7.7779", \
                        "0.12924, 0.16294, 0.25604, 0.50820, 1.1805, 2.9774, 7.7779");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054870, 0.061123, 0.076952, 0.11464, 0.20939, 0.47029, 1.1981", \
                        "0.054875, 0.061332, 0.076843, 0.11460, 0.20938, 0.47024, 1.1982", \
                        "0.054864, 0.061198, 0.077011, 0.11465, 0.20940, 0.47025, 1.1981", \
                        "0.054885, 0.061370, 0.077021, 0.11469, 0.20936, 0.47030, 1.1979", \
                        "0.054860, 0.061372, 0.076976, 0.11464, 0.20937, 0.47012, 1.1982", \
                        "0.054830, 0.061267, 0.077003, 0.11464, 0.20937, 0.47027, 1.1978", \
                        "0.055353, 0.061610, 0.077494, 0.11537, 0.21050, 0.47105, 1.1978");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14465, 0.17280, 0.24626, 0.43925, 0.95133, 2.3168, 5.9622", \
                        "0.14899, 0.17736, 0.25145, 0.44530, 0.95800, 2.3238, 5.9693", \
                        "0.16276, 0.19097, 0.26521, 0.45989, 0.97362, 2.3400, 5.9859", \
                        "0.19765, 0.22552, 0.29925, 0.49387, 1.0086, 2.3760, 6.0225", \
                        "0.27494, 0.30259, 0.37576, 0.56962, 1.0842, 2.4528, 6.1002", \
                        "0.43512, 0.46897, 0.54940, 0.74309, 1.2570, 2.6256, 6.2743", \
                        "0.73835, 0.78804, 0.89976, 1.1355, 1.6567, 3.0254, 6.6746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026447, 0.031064, 0.042813, 0.072836, 0.15129, 0.35913, 0.91233", \
                        "0.032160, 0.036755, 0.048505, 0.078558, 0.15705, 0.36489, 0.91809", \
                        "0.045944, 0.050345, 0.061929, 0.091967, 0.17050, 0.37835, 0.93149", \
                        "0.072014, 0.078486, 0.092869, 0.12318, 0.20162, 0.40942, 0.96250", \
                        "0.11189, 0.12226, 0.14522, 0.19024, 0.27353, 0.48102, 1.0340", \
                        "0.16925, 0.18629, 0.22382, 0.29683, 0.42463, 0.64651, 1.1988", \
                        "0.23953, 0.26873, 0.33237, 0.45423, 0.66282, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12397, 0.15948, 0.25415, 0.50643, 1.1795, 2.9773, 7.7779", \
                        "0.12393, 0.15945, 0.25410, 0.50640, 1.1795, 2.9773, 7.7779", \
                        "0.12383, 0.15956, 0.25422, 0.50639, 1.1796, 2.9772, 7.7779", \
                        "0.12387, 0.15950, 0.25416, 0.50645, 1.1796, 2.9772, 7.7779", \
                        "0.12687, 0.16067, 0.25421, 0.50640, 1.1796, 2.9772, 7.7779", \
                        "0.15990, 0.19008, 0.27217, 0.50889, 1.1796, 2.9773, 7.7779", \
                        "0.24149, 0.27606, 0.36114, 0.57010, 1.1888, 2.9772, 7.7778");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022680, 0.028195, 0.042866, 0.081969, 0.18619, 0.46331, 1.2011", \
                        "0.022373, 0.027980, 0.042819, 0.082005, 0.18618, 0.46332, 1.2012", \
                        "0.024134, 0.028953, 0.042898, 0.082040, 0.18626, 0.46338, 1.2012", \
                        "0.036268, 0.040880, 0.051674, 0.084645, 0.18633, 0.46338, 1.2014", \
                        "0.060359, 0.067189, 0.082097, 0.11251, 0.19511, 0.46336, 1.2011", \
                        "0.10564, 0.11612, 0.13857, 0.18272, 0.26362, 0.48209, 1.2013", \
                        "0.19236, 0.20932, 0.24423, 0.31076, 0.42841, 0.63670, 1.2329");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0089253, 0.010031, 0.012935, 0.020598, 0.040958, 0.093112, 0.21196", \
                        "0.0088031, 0.0099183, 0.012850, 0.020549, 0.040936, 0.093111, 0.21200", \
                        "0.0086789, 0.0097895, 0.012726, 0.020459, 0.040889, 0.093108, 0.21207", \
                        "0.0085858, 0.0096828, 0.012600, 0.020333, 0.040803, 0.093111, 0.21226", \
                        "0.0085223, 0.0096121, 0.012507, 0.020209, 0.040678, 0.093142, 0.21275", \
                        "0.0084826, 0.0095638, 0.012448, 0.020126, 0.040559, 0.093261, 0.21392", \
                        "0.0084462, 0.0095241, 0.012403, 0.020064, 0.040480, 0.093594, 0.21648");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00059208, -0.00047508, -0.0033263, -0.010943, -0.031288, -0.085622, -0.23074", \
                        "0.00053922, -0.00052529, -0.0033729, -0.010987, -0.031330, -0.085663, -0.23078", \
                        "0.00046438, -0.00059303, -0.0034301, -0.011034, -0.031370, -0.085701, -0.23082", \
                        "0.00035480, -0.00069019, -0.0035067, -0.011087, -0.031406, -0.085728, -0.23084", \
                        "0.00022298, -0.00081799, -0.0036175, -0.011165, -0.031448, -0.085755, -0.23086", \
                        "0.00011186, -0.00093508, -0.0037379, -0.011270, -0.031519, -0.085789, -0.23088", \
                        "0.000078571, -0.00098082, -0.0038090, -0.011368, -0.031612, -0.085845, -0.23090");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14465, 0.17280, 0.24626, 0.43925, 0.95133, 2.3168, 5.9622", \
                        "0.14899, 0.17736, 0.25145, 0.44530, 0.95800, 2.3238, 5.9693", \
                        "0.16276, 0.19097, 0.26521, 0.45989, 0.97362, 2.3400, 5.9859", \
                        "0.19765, 0.22552, 0.29925, 0.49387, 1.0086, 2.3760, 6.0225", \
                        "0.27494, 0.30259, 0.37576, 0.56962, 1.0842, 2.4528, 6.1002", \
                        "0.43512, 0.46897, 0.54940, 0.74309, 1.2570, 2.6256, 6.2743", \
                        "0.73835, 0.78804, 0.89976, 1.1355, 1.6567, 3.0254, 6.6746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026447, 0.031064, 0.042813, 0.072836, 0.15129, 0.35913, 0.91233", \
                        "0.032160, 0.036755, 0.048505, 0.078558, 0.15705, 0.36489, 0.91809", \
                        "0.045944, 0.050345, 0.061929, 0.091967, 0.17050, 0.37835, 0.93149", \
                        "0.072014, 0.078486, 0.092869, 0.12318, 0.20162, 0.40942, 0.96250", \
                        "0.11189, 0.12226, 0.14522, 0.19024, 0.27353, 0.48102, 1.0340", \
                        "0.16925, 0.18629, 0.22382, 0.29683, 0.42463, 0.64651, 1.1988", \
                        "0.23953, 0.26873, 0.33237, 0.45423, 0.66282, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12397, 0.15948, 0.25415, 0.50643, 1.1795, 2.9773, 7.7779", \
                        "0.12393, 0.15945, 0.25410, 0.50640, 1.1795, 2.9773, 7.7779", \
                        "0.12383, 0.15956, 0.25422, 0.50639, 1.1796, 2.9772, 7.7779", \
                        "0.12387, 0.15950, 0.25416, 0.50645, 1.1796, 2.9772, 7.7779", \
                        "0.12687, 0.16067, 0.25421, 0.50640, 1.1796, 2.9772, 7.7779", \
                        "0.15990, 0.19008, 0.27217, 0.50889, 1.1796, 2.9773, 7.7779", \
                        "0.24149, 0.27606, 0.36114, 0.57010, 1.1888, 2.9772, 7.7778");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022680, 0.028195, 0.042866, 0.081969, 0.18619, 0.46331, 1.2011", \
                        "0.022373, 0.027980, 0.042819, 0.082005, 0.18618, 0.46332, 1.2012", \
                        "0.024134, 0.028953, 0.042898, 0.082040, 0.18626, 0.46338, 1.2012", \
                        "0.036268, 0.040880, 0.051674, 0.084645, 0.18633, 0.46338, 1.2014", \
                        "0.060359, 0.067189, 0.082097, 0.11251, 0.19511, 0.46336, 1.2011", \
                        "0.10564, 0.11612, 0.13857, 0.18272, 0.26362, 0.48209, 1.2013", \
                        "0.19236, 0.20932, 0.24423, 0.31076, 0.42841, 0.63670, 1.2329");
                }
            }
        }
    }
}
