/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.020565;
        leakage_power () {
            value : 0.015512;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.017437;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022716;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.026594;
            when : "A&SLEEP";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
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
            capacitance : 0.0020717;
            rise_capacitance : 0.0020724;
            fall_capacitance : 0.0020710;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019719;
            rise_capacitance : 0.0019719;
            fall_capacitance : 0.0019719;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.075463;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072334, 0.084181, 0.11483, 0.19450, 0.40479, 0.96501, 2.4605", \
                        "0.075934, 0.087691, 0.11830, 0.19805, 0.40840, 0.96870, 2.4642", \
                        "0.083760, 0.095406, 0.12592, 0.20577, 0.41647, 0.97690, 2.4725", \
                        "0.093578, 0.10522, 0.13573, 0.21554, 0.42652, 0.98723, 2.4829", \
                        "0.10168, 0.11339, 0.14374, 0.22357, 0.43469, 0.99568, 2.4916", \
                        "0.099629, 0.11201, 0.14275, 0.22252, 0.43368, 0.99499, 2.4911", \
                        "0.063677, 0.078374, 0.11221, 0.19324, 0.40502, 0.96650, 2.4630");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060339, 0.064647, 0.074902, 0.099430, 0.16167, 0.32636, 0.76556", \
                        "0.064402, 0.068728, 0.078985, 0.10352, 0.16577, 0.33045, 0.76961", \
                        "0.075243, 0.079568, 0.089863, 0.11444, 0.17670, 0.34140, 0.78059", \
                        "0.098138, 0.10270, 0.11331, 0.13809, 0.20037, 0.36506, 0.80418", \
                        "0.13403, 0.13912, 0.15070, 0.17667, 0.23986, 0.40447, 0.84345", \
                        "0.19307, 0.19914, 0.21268, 0.24092, 0.30490, 0.47016, 0.90925", \
                        "0.29958, 0.30727, 0.32445, 0.35894, 0.42795, 0.59395, 1.0335");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043107, 0.058707, 0.10026, 0.21172, 0.50861, 1.3015, 3.4192", \
                        "0.043112, 0.058695, 0.10038, 0.21174, 0.50864, 1.3016, 3.4192", \
                        "0.043113, 0.058733, 0.10040, 0.21162, 0.50868, 1.3016, 3.4190", \
                        "0.043658, 0.059070, 0.10056, 0.21159, 0.50859, 1.3015, 3.4190", \
                        "0.044842, 0.059791, 0.10088, 0.21183, 0.50861, 1.3015, 3.4190", \
                        "0.049644, 0.063282, 0.10262, 0.21236, 0.50904, 1.3017, 3.4193", \
                        "0.063065, 0.075517, 0.11086, 0.21591, 0.51043, 1.3019, 3.4193");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019840, 0.024087, 0.035027, 0.064350, 0.14530, 0.36466, 0.95099", \
                        "0.019837, 0.024096, 0.035036, 0.064375, 0.14530, 0.36460, 0.95105", \
                        "0.019914, 0.024142, 0.035073, 0.064380, 0.14530, 0.36464, 0.95100", \
                        "0.021815, 0.025882, 0.036418, 0.064974, 0.14540, 0.36458, 0.95105", \
                        "0.026313, 0.030371, 0.040633, 0.068180, 0.14699, 0.36484, 0.95100", \
                        "0.033838, 0.038344, 0.048548, 0.074242, 0.14951, 0.36640, 0.95141", \
                        "0.046844, 0.052452, 0.064595, 0.090309, 0.15925, 0.36886, 0.95293");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010997, 0.012696, 0.017100, 0.028557, 0.058871, 0.13964, 0.35494", \
                        "0.010752, 0.012436, 0.016832, 0.028295, 0.058622, 0.13941, 0.35471", \
                        "0.010462, 0.012125, 0.016506, 0.028006, 0.058396, 0.13918, 0.35450", \
                        "0.010434, 0.012087, 0.016451, 0.027939, 0.058362, 0.13920, 0.35455", \
                        "0.011271, 0.012910, 0.017250, 0.028735, 0.059180, 0.14005, 0.35545", \
                        "0.014410, 0.016044, 0.020365, 0.031832, 0.062261, 0.14320, 0.35870", \
                        "0.023261, 0.024873, 0.029167, 0.040593, 0.070984, 0.15193, 0.36762");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015297, 0.013732, 0.0095321, -0.0017470, -0.031949, -0.11267, -0.32823", \
                        "0.015062, 0.013489, 0.0092904, -0.0019889, -0.032189, -0.11289, -0.32846", \
                        "0.014866, 0.013316, 0.0091447, -0.0021148, -0.032312, -0.11301, -0.32857", \
                        "0.015027, 0.013480, 0.0093119, -0.0019269, -0.032088, -0.11278, -0.32833", \
                        "0.016062, 0.014506, 0.010330, -0.00088878, -0.031016, -0.11169, -0.32723", \
                        "0.019323, 0.017738, 0.013528, 0.0022874, -0.027845, -0.10850, -0.32400", \
                        "0.028238, 0.026603, 0.022307, 0.010977, -0.019198, -0.099855, -0.31538");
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
                    values ("0.072334, 0.084181, 0.11483, 0.19450, 0.40479, 0.96501, 2.4605", \
                        "0.075934, 0.087691, 0.11830, 0.19805, 0.40840, 0.96870, 2.4642", \
                        "0.083760, 0.095406, 0.12592, 0.20577, 0.41647, 0.97690, 2.4725", \
                        "0.093578, 0.10522, 0.13573, 0.21554, 0.42652, 0.98723, 2.4829", \
                        "0.10168, 0.11339, 0.14374, 0.22357, 0.43469, 0.99568, 2.4916", \
                        "0.099629, 0.11201, 0.14275, 0.22252, 0.43368, 0.99499, 2.4911", \
                        "0.063677, 0.078374, 0.11221, 0.19324, 0.40502, 0.96650, 2.4630");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060339, 0.064647, 0.074902, 0.099430, 0.16167, 0.32636, 0.76556", \
                        "0.064402, 0.068728, 0.078985, 0.10352, 0.16577, 0.33045, 0.76961", \
                        "0.075243, 0.079568, 0.089863, 0.11444, 0.17670, 0.34140, 0.78059", \
                        "0.098138, 0.10270, 0.11331, 0.13809, 0.20037, 0.36506, 0.80418", \
                        "0.13403, 0.13912, 0.15070, 0.17667, 0.23986, 0.40447, 0.84345", \
                        "0.19307, 0.19914, 0.21268, 0.24092, 0.30490, 0.47016, 0.90925", \
                        "0.29958, 0.30727, 0.32445, 0.35894, 0.42795, 0.59395, 1.0335");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043107, 0.058707, 0.10026, 0.21172, 0.50861, 1.3015, 3.4192", \
                        "0.043112, 0.058695, 0.10038, 0.21174, 0.50864, 1.3016, 3.4192", \
                        "0.043113, 0.058733, 0.10040, 0.21162, 0.50868, 1.3016, 3.4190", \
                        "0.043658, 0.059070, 0.10056, 0.21159, 0.50859, 1.3015, 3.4190", \
                        "0.044842, 0.059791, 0.10088, 0.21183, 0.50861, 1.3015, 3.4190", \
                        "0.049644, 0.063282, 0.10262, 0.21236, 0.50904, 1.3017, 3.4193", \
                        "0.063065, 0.075517, 0.11086, 0.21591, 0.51043, 1.3019, 3.4193");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019840, 0.024087, 0.035027, 0.064350, 0.14530, 0.36466, 0.95099", \
                        "0.019837, 0.024096, 0.035036, 0.064375, 0.14530, 0.36460, 0.95105", \
                        "0.019914, 0.024142, 0.035073, 0.064380, 0.14530, 0.36464, 0.95100", \
                        "0.021815, 0.025882, 0.036418, 0.064974, 0.14540, 0.36458, 0.95105", \
                        "0.026313, 0.030371, 0.040633, 0.068180, 0.14699, 0.36484, 0.95100", \
                        "0.033838, 0.038344, 0.048548, 0.074242, 0.14951, 0.36640, 0.95141", \
                        "0.046844, 0.052452, 0.064595, 0.090309, 0.15925, 0.36886, 0.95293");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036703, 0.048567, 0.079123, 0.15868, 0.36894, 0.92918, 2.4246", \
                        "0.039813, 0.051584, 0.082162, 0.16209, 0.37276, 0.93327, 2.4289", \
                        "0.050011, 0.061174, 0.091251, 0.17106, 0.38209, 0.94297, 2.4388", \
                        "0.070419, 0.084550, 0.11542, 0.19401, 0.40462, 0.96568, 2.4618", \
                        "0.10258, 0.12198, 0.16501, 0.25134, 0.45943, 1.0193, 2.5152", \
                        "0.16161, 0.18660, 0.24366, 0.36352, 0.59253, 1.1471, 2.6401", \
                        "0.27922, 0.31129, 0.38474, 0.54215, 0.85887, 1.4538, 2.9354");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014875, 0.018301, 0.027203, 0.050439, 0.11212, 0.27651, 0.71546", \
                        "0.018726, 0.022204, 0.031140, 0.054486, 0.11625, 0.28072, 0.71973", \
                        "0.023510, 0.028907, 0.040171, 0.063750, 0.12550, 0.29002, 0.72904", \
                        "0.026329, 0.034509, 0.051699, 0.084181, 0.14717, 0.31152, 0.75039", \
                        "0.022192, 0.034241, 0.059799, 0.10875, 0.19523, 0.36156, 0.80008", \
                        "-0.0025605, 0.015219, 0.053027, 0.12542, 0.25501, 0.47626, 0.91567", \
                        "-0.081370, -0.055412, 0.00017658, 0.10725, 0.29881, 0.62985, 1.1857");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042676, 0.058384, 0.10035, 0.21174, 0.50856, 1.3015, 3.4192", \
                        "0.042392, 0.058355, 0.10017, 0.21159, 0.50863, 1.3015, 3.4191", \
                        "0.044825, 0.059075, 0.10021, 0.21178, 0.50866, 1.3015, 3.4191", \
                        "0.059665, 0.071132, 0.10578, 0.21151, 0.50862, 1.3016, 3.4191", \
                        "0.078717, 0.096744, 0.13695, 0.22725, 0.50869, 1.3016, 3.4192", \
                        "0.11409, 0.13598, 0.18867, 0.29747, 0.54169, 1.3015, 3.4191", \
                        "0.18658, 0.21195, 0.27449, 0.41795, 0.70242, 1.3626, 3.4193");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010202, 0.014512, 0.026046, 0.056813, 0.13899, 0.35847, 0.94468", \
                        "0.011511, 0.015193, 0.026033, 0.056815, 0.13900, 0.35850, 0.94465", \
                        "0.017996, 0.021833, 0.030467, 0.057540, 0.13899, 0.35841, 0.94458", \
                        "0.029349, 0.034860, 0.046715, 0.070339, 0.14117, 0.35845, 0.94479", \
                        "0.049990, 0.057975, 0.074952, 0.10813, 0.17098, 0.36197, 0.94451", \
                        "0.089427, 0.10112, 0.12551, 0.17288, 0.26040, 0.42594, 0.94901", \
                        "0.16832, 0.18512, 0.22079, 0.28888, 0.41315, 0.63727, 1.0769");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086788, 0.010373, 0.014765, 0.026214, 0.056529, 0.13729, 0.35260", \
                        "0.0084911, 0.010168, 0.014575, 0.026085, 0.056467, 0.13726, 0.35259", \
                        "0.0084661, 0.010079, 0.014404, 0.025915, 0.056338, 0.13721, 0.35258", \
                        "0.0087440, 0.010304, 0.014503, 0.025854, 0.056233, 0.13713, 0.35257", \
                        "0.0097244, 0.011190, 0.015237, 0.026288, 0.056363, 0.13712, 0.35253", \
                        "0.012467, 0.013767, 0.017519, 0.028135, 0.057554, 0.13765, 0.35273", \
                        "0.019667, 0.020639, 0.023786, 0.033565, 0.061834, 0.14044, 0.35418");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0011755, -0.0026712, -0.0068112, -0.018062, -0.048260, -0.12898, -0.34449", \
                        "-0.0013170, -0.0027907, -0.0068762, -0.018074, -0.048281, -0.12892, -0.34450", \
                        "-0.0014988, -0.0029698, -0.0070180, -0.018143, -0.048237, -0.12891, -0.34446", \
                        "-0.0014716, -0.0030235, -0.0071415, -0.018258, -0.048296, -0.12891, -0.34447", \
                        "-0.00066190, -0.0023823, -0.0067802, -0.018139, -0.048268, -0.12891, -0.34445", \
                        "0.0021600, 0.00020816, -0.0046927, -0.016825, -0.047597, -0.12857, -0.34429", \
                        "0.0096101, 0.0073984, 0.0018687, -0.011595, -0.044258, -0.12672, -0.34332");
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
                    values ("0.036703, 0.048567, 0.079123, 0.15868, 0.36894, 0.92918, 2.4246", \
                        "0.039813, 0.051584, 0.082162, 0.16209, 0.37276, 0.93327, 2.4289", \
                        "0.050011, 0.061174, 0.091251, 0.17106, 0.38209, 0.94297, 2.4388", \
                        "0.070419, 0.084550, 0.11542, 0.19401, 0.40462, 0.96568, 2.4618", \
                        "0.10258, 0.12198, 0.16501, 0.25134, 0.45943, 1.0193, 2.5152", \
                        "0.16161, 0.18660, 0.24366, 0.36352, 0.59253, 1.1471, 2.6401", \
                        "0.27922, 0.31129, 0.38474, 0.54215, 0.85887, 1.4538, 2.9354");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014875, 0.018301, 0.027203, 0.050439, 0.11212, 0.27651, 0.71546", \
                        "0.018726, 0.022204, 0.031140, 0.054486, 0.11625, 0.28072, 0.71973", \
                        "0.023510, 0.028907, 0.040171, 0.063750, 0.12550, 0.29002, 0.72904", \
                        "0.026329, 0.034509, 0.051699, 0.084181, 0.14717, 0.31152, 0.75039", \
                        "0.022192, 0.034241, 0.059799, 0.10875, 0.19523, 0.36156, 0.80008", \
                        "-0.0025605, 0.015219, 0.053027, 0.12542, 0.25501, 0.47626, 0.91567", \
                        "-0.081370, -0.055412, 0.00017658, 0.10725, 0.29881, 0.62985, 1.1857");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042676, 0.058384, 0.10035, 0.21174, 0.50856, 1.3015, 3.4192", \
                        "0.042392, 0.058355, 0.10017, 0.21159, 0.50863, 1.3015, 3.4191", \
                        "0.044825, 0.059075, 0.10021, 0.21178, 0.50866, 1.3015, 3.4191", \
                        "0.059665, 0.071132, 0.10578, 0.21151, 0.50862, 1.3016, 3.4191", \
                        "0.078717, 0.096744, 0.13695, 0.22725, 0.50869, 1.3016, 3.4192", \
                        "0.11409, 0.13598, 0.18867, 0.29747, 0.54169, 1.3015, 3.4191", \
                        "0.18658, 0.21195, 0.27449, 0.41795, 0.70242, 1.3626, 3.4193");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010202, 0.014512, 0.026046, 0.056813, 0.13899, 0.35847, 0.94468", \
                        "0.011511, 0.015193, 0.026033, 0.056815, 0.13900, 0.35850, 0.94465", \
                        "0.017996, 0.021833, 0.030467, 0.057540, 0.13899, 0.35841, 0.94458", \
                        "0.029349, 0.034860, 0.046715, 0.070339, 0.14117, 0.35845, 0.94479", \
                        "0.049990, 0.057975, 0.074952, 0.10813, 0.17098, 0.36197, 0.94451", \
                        "0.089427, 0.10112, 0.12551, 0.17288, 0.26040, 0.42594, 0.94901", \
                        "0.16832, 0.18512, 0.22079, 0.28888, 0.41315, 0.63727, 1.0769");
                }
            }
        }
    }
}
