/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v20") {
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
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.022443;
        leakage_power () {
            value : 0.021666;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021664;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022648;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.023793;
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
            capacitance : 0.0044831;
            rise_capacitance : 0.0044852;
            fall_capacitance : 0.0044809;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021686;
            rise_capacitance : 0.0021631;
            fall_capacitance : 0.0021740;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057890;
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
                    values ("0.11531, 0.13193, 0.17426, 0.28388, 0.57047, 1.3306, 3.3573", \
                        "0.12227, 0.13888, 0.18120, 0.29077, 0.57743, 1.3376, 3.3643", \
                        "0.13890, 0.15552, 0.19769, 0.30714, 0.59385, 1.3541, 3.3809", \
                        "0.17927, 0.19564, 0.23749, 0.34658, 0.63341, 1.3941, 3.4213", \
                        "0.27582, 0.29198, 0.33338, 0.44196, 0.72871, 1.4901, 3.5179", \
                        "0.49060, 0.50670, 0.54746, 0.65506, 0.94109, 1.7025, 3.7310", \
                        "0.95484, 0.97205, 1.0127, 1.1190, 1.4037, 2.1642, 4.1929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44558, 0.45320, 0.46929, 0.50075, 0.56334, 0.70505, 1.0708", \
                        "0.44991, 0.45747, 0.47358, 0.50505, 0.56766, 0.70939, 1.0751", \
                        "0.46372, 0.47130, 0.48740, 0.51886, 0.58147, 0.72321, 1.0888", \
                        "0.50261, 0.51017, 0.52619, 0.55762, 0.62022, 0.76200, 1.1277", \
                        "0.59993, 0.60745, 0.62349, 0.65484, 0.71734, 0.85902, 1.2248", \
                        "0.83049, 0.83801, 0.85408, 0.88543, 0.94797, 1.0897, 1.4552", \
                        "1.3525, 1.3601, 1.3761, 1.4075, 1.4701, 1.6118, 1.9770");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067124, 0.086962, 0.14071, 0.28611, 0.67658, 1.7202, 4.5074", \
                        "0.067120, 0.086918, 0.14076, 0.28613, 0.67657, 1.7202, 4.5073", \
                        "0.067136, 0.086971, 0.14075, 0.28613, 0.67644, 1.7202, 4.5074", \
                        "0.067054, 0.087004, 0.14079, 0.28600, 0.67659, 1.7202, 4.5074", \
                        "0.067628, 0.087241, 0.14071, 0.28620, 0.67653, 1.7202, 4.5074", \
                        "0.073899, 0.091152, 0.14200, 0.28640, 0.67669, 1.7204, 4.5075", \
                        "0.087337, 0.10137, 0.14611, 0.28687, 0.67686, 1.7202, 4.5075");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033026, 0.037627, 0.048366, 0.073351, 0.13519, 0.30524, 0.78124", \
                        "0.033020, 0.037633, 0.048381, 0.073349, 0.13519, 0.30525, 0.78124", \
                        "0.032994, 0.037644, 0.048370, 0.073366, 0.13517, 0.30527, 0.78109", \
                        "0.033048, 0.037698, 0.048418, 0.073350, 0.13518, 0.30528, 0.78118", \
                        "0.033057, 0.037704, 0.048365, 0.073374, 0.13519, 0.30523, 0.78123", \
                        "0.033030, 0.037680, 0.048376, 0.073434, 0.13523, 0.30528, 0.78117", \
                        "0.033038, 0.037686, 0.048393, 0.073448, 0.13521, 0.30522, 0.78110");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029241, 0.030680, 0.034465, 0.044369, 0.070371, 0.13923, 0.32119", \
                        "0.029184, 0.030617, 0.034411, 0.044314, 0.070312, 0.13917, 0.32113", \
                        "0.029267, 0.030705, 0.034484, 0.044357, 0.070383, 0.13926, 0.32123", \
                        "0.030062, 0.031480, 0.035220, 0.045073, 0.071090, 0.14000, 0.32204", \
                        "0.033768, 0.035149, 0.038856, 0.048660, 0.074676, 0.14367, 0.32579", \
                        "0.043549, 0.044887, 0.048499, 0.058216, 0.084176, 0.15319, 0.33549", \
                        "0.064628, 0.065923, 0.069463, 0.079059, 0.10488, 0.17383, 0.35637");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042372, 0.041151, 0.037807, 0.028538, 0.0030241, -0.065693, -0.24938", \
                        "0.041830, 0.040604, 0.037272, 0.027984, 0.0024701, -0.066253, -0.24997", \
                        "0.041124, 0.039913, 0.036572, 0.027284, 0.0017724, -0.066950, -0.25063", \
                        "0.040523, 0.039298, 0.035953, 0.026639, 0.0011192, -0.067589, -0.25128", \
                        "0.040063, 0.038841, 0.035494, 0.026182, 0.00064790, -0.068072, -0.25175", \
                        "0.039751, 0.038508, 0.035157, 0.025845, 0.00031561, -0.068390, -0.25207", \
                        "0.042211, 0.040979, 0.037623, 0.028299, 0.0027841, -0.065907, -0.24957");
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
                    values ("0.11531, 0.13193, 0.17426, 0.28388, 0.57047, 1.3306, 3.3573", \
                        "0.12227, 0.13888, 0.18120, 0.29077, 0.57743, 1.3376, 3.3643", \
                        "0.13890, 0.15552, 0.19769, 0.30714, 0.59385, 1.3541, 3.3809", \
                        "0.17927, 0.19564, 0.23749, 0.34658, 0.63341, 1.3941, 3.4213", \
                        "0.27582, 0.29198, 0.33338, 0.44196, 0.72871, 1.4901, 3.5179", \
                        "0.49060, 0.50670, 0.54746, 0.65506, 0.94109, 1.7025, 3.7310", \
                        "0.95484, 0.97205, 1.0127, 1.1190, 1.4037, 2.1642, 4.1929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44558, 0.45320, 0.46929, 0.50075, 0.56334, 0.70505, 1.0708", \
                        "0.44991, 0.45747, 0.47358, 0.50505, 0.56766, 0.70939, 1.0751", \
                        "0.46372, 0.47130, 0.48740, 0.51886, 0.58147, 0.72321, 1.0888", \
                        "0.50261, 0.51017, 0.52619, 0.55762, 0.62022, 0.76200, 1.1277", \
                        "0.59993, 0.60745, 0.62349, 0.65484, 0.71734, 0.85902, 1.2248", \
                        "0.83049, 0.83801, 0.85408, 0.88543, 0.94797, 1.0897, 1.4552", \
                        "1.3525, 1.3601, 1.3761, 1.4075, 1.4701, 1.6118, 1.9770");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067124, 0.086962, 0.14071, 0.28611, 0.67658, 1.7202, 4.5074", \
                        "0.067120, 0.086918, 0.14076, 0.28613, 0.67657, 1.7202, 4.5073", \
                        "0.067136, 0.086971, 0.14075, 0.28613, 0.67644, 1.7202, 4.5074", \
                        "0.067054, 0.087004, 0.14079, 0.28600, 0.67659, 1.7202, 4.5074", \
                        "0.067628, 0.087241, 0.14071, 0.28620, 0.67653, 1.7202, 4.5074", \
                        "0.073899, 0.091152, 0.14200, 0.28640, 0.67669, 1.7204, 4.5075", \
                        "0.087337, 0.10137, 0.14611, 0.28687, 0.67686, 1.7202, 4.5075");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033026, 0.037627, 0.048366, 0.073351, 0.13519, 0.30524, 0.78124", \
                        "0.033020, 0.037633, 0.048381, 0.073349, 0.13519, 0.30525, 0.78124", \
                        "0.032994, 0.037644, 0.048370, 0.073366, 0.13517, 0.30527, 0.78109", \
                        "0.033048, 0.037698, 0.048418, 0.073350, 0.13518, 0.30528, 0.78118", \
                        "0.033057, 0.037704, 0.048365, 0.073374, 0.13519, 0.30523, 0.78123", \
                        "0.033030, 0.037680, 0.048376, 0.073434, 0.13523, 0.30528, 0.78117", \
                        "0.033038, 0.037686, 0.048393, 0.073448, 0.13521, 0.30522, 0.78110");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074654, 0.090402, 0.13152, 0.23910, 0.52399, 1.2831, 3.3094", \
                        "0.078956, 0.094746, 0.13603, 0.24417, 0.52962, 1.2891, 3.3155", \
                        "0.091101, 0.10665, 0.14763, 0.25590, 0.54202, 1.3021, 3.3289", \
                        "0.11793, 0.13332, 0.17403, 0.28181, 0.56803, 1.3288, 3.3562", \
                        "0.16825, 0.18762, 0.23335, 0.34139, 0.62726, 1.3883, 3.4165", \
                        "0.25231, 0.28086, 0.34369, 0.47478, 0.76506, 1.5261, 3.5548", \
                        "0.39410, 0.43774, 0.53323, 0.72001, 1.0747, 1.8457, 3.8748");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017273, 0.020386, 0.028237, 0.048129, 0.099887, 0.23701, 0.60250", \
                        "0.022278, 0.025293, 0.033071, 0.052954, 0.10471, 0.24183, 0.60730", \
                        "0.032371, 0.036196, 0.044657, 0.064344, 0.11608, 0.25319, 0.61866", \
                        "0.045450, 0.051436, 0.064544, 0.090351, 0.14259, 0.27958, 0.64496", \
                        "0.059114, 0.068442, 0.089179, 0.12973, 0.20197, 0.34083, 0.70584", \
                        "0.064229, 0.078963, 0.11186, 0.17641, 0.29018, 0.47979, 0.84706", \
                        "0.034365, 0.057690, 0.10987, 0.21285, 0.39411, 0.69248, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063345, 0.083989, 0.13902, 0.28567, 0.67642, 1.7203, 4.5072", \
                        "0.063373, 0.083941, 0.13890, 0.28554, 0.67647, 1.7202, 4.5074", \
                        "0.063388, 0.084034, 0.13908, 0.28563, 0.67656, 1.7203, 4.5074", \
                        "0.065959, 0.085398, 0.13900, 0.28564, 0.67653, 1.7203, 4.5074", \
                        "0.084759, 0.10253, 0.14979, 0.28737, 0.67645, 1.7203, 4.5074", \
                        "0.12771, 0.14824, 0.19757, 0.31991, 0.68169, 1.7203, 4.5073", \
                        "0.21022, 0.23620, 0.29745, 0.43421, 0.75824, 1.7284, 4.5074");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013525, 0.017152, 0.026655, 0.051775, 0.11906, 0.29906, 0.77990", \
                        "0.013794, 0.017153, 0.026487, 0.051758, 0.11903, 0.29903, 0.77986", \
                        "0.019335, 0.022034, 0.029341, 0.052170, 0.11904, 0.29908, 0.77986", \
                        "0.030985, 0.035078, 0.044038, 0.062808, 0.12095, 0.29909, 0.77984", \
                        "0.051868, 0.058099, 0.071650, 0.098168, 0.14824, 0.30292, 0.77978", \
                        "0.088755, 0.099212, 0.12048, 0.16091, 0.23168, 0.36242, 0.78506", \
                        "0.15564, 0.17204, 0.20692, 0.27045, 0.37888, 0.56093, 0.90624");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010340, 0.011760, 0.015484, 0.025234, 0.051069, 0.11981, 0.30179", \
                        "0.010166, 0.011566, 0.015327, 0.025119, 0.051007, 0.11980, 0.30179", \
                        "0.010018, 0.011418, 0.015116, 0.024945, 0.050906, 0.11975, 0.30178", \
                        "0.0099297, 0.011310, 0.014991, 0.024746, 0.050731, 0.11964, 0.30174", \
                        "0.0098652, 0.011239, 0.014896, 0.024624, 0.050537, 0.11949, 0.30174", \
                        "0.0098828, 0.011243, 0.014874, 0.024556, 0.050412, 0.11932, 0.30174", \
                        "0.010517, 0.011795, 0.015295, 0.024821, 0.050509, 0.11929, 0.30188");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00059466, -0.00074799, -0.0043511, -0.014004, -0.039746, -0.10850, -0.29217", \
                        "0.00048352, -0.00084812, -0.0044469, -0.014075, -0.039819, -0.10861, -0.29227", \
                        "0.00033863, -0.00098757, -0.0045523, -0.014159, -0.039874, -0.10863, -0.29236", \
                        "0.00017996, -0.0011426, -0.0046856, -0.014244, -0.039934, -0.10866, -0.29233", \
                        "0.00010655, -0.0012260, -0.0047897, -0.014342, -0.039994, -0.10870, -0.29234", \
                        "0.00038084, -0.00099560, -0.0046402, -0.014294, -0.039998, -0.10871, -0.29235", \
                        "0.0015418, 0.000095786, -0.0037025, -0.013622, -0.039629, -0.10853, -0.29226");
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
                    values ("0.074654, 0.090402, 0.13152, 0.23910, 0.52399, 1.2831, 3.3094", \
                        "0.078956, 0.094746, 0.13603, 0.24417, 0.52962, 1.2891, 3.3155", \
                        "0.091101, 0.10665, 0.14763, 0.25590, 0.54202, 1.3021, 3.3289", \
                        "0.11793, 0.13332, 0.17403, 0.28181, 0.56803, 1.3288, 3.3562", \
                        "0.16825, 0.18762, 0.23335, 0.34139, 0.62726, 1.3883, 3.4165", \
                        "0.25231, 0.28086, 0.34369, 0.47478, 0.76506, 1.5261, 3.5548", \
                        "0.39410, 0.43774, 0.53323, 0.72001, 1.0747, 1.8457, 3.8748");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017273, 0.020386, 0.028237, 0.048129, 0.099887, 0.23701, 0.60250", \
                        "0.022278, 0.025293, 0.033071, 0.052954, 0.10471, 0.24183, 0.60730", \
                        "0.032371, 0.036196, 0.044657, 0.064344, 0.11608, 0.25319, 0.61866", \
                        "0.045450, 0.051436, 0.064544, 0.090351, 0.14259, 0.27958, 0.64496", \
                        "0.059114, 0.068442, 0.089179, 0.12973, 0.20197, 0.34083, 0.70584", \
                        "0.064229, 0.078963, 0.11186, 0.17641, 0.29018, 0.47979, 0.84706", \
                        "0.034365, 0.057690, 0.10987, 0.21285, 0.39411, 0.69248, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063345, 0.083989, 0.13902, 0.28567, 0.67642, 1.7203, 4.5072", \
                        "0.063373, 0.083941, 0.13890, 0.28554, 0.67647, 1.7202, 4.5074", \
                        "0.063388, 0.084034, 0.13908, 0.28563, 0.67656, 1.7203, 4.5074", \
                        "0.065959, 0.085398, 0.13900, 0.28564, 0.67653, 1.7203, 4.5074", \
                        "0.084759, 0.10253, 0.14979, 0.28737, 0.67645, 1.7203, 4.5074", \
                        "0.12771, 0.14824, 0.19757, 0.31991, 0.68169, 1.7203, 4.5073", \
                        "0.21022, 0.23620, 0.29745, 0.43421, 0.75824, 1.7284, 4.5074");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013525, 0.017152, 0.026655, 0.051775, 0.11906, 0.29906, 0.77990", \
                        "0.013794, 0.017153, 0.026487, 0.051758, 0.11903, 0.29903, 0.77986", \
                        "0.019335, 0.022034, 0.029341, 0.052170, 0.11904, 0.29908, 0.77986", \
                        "0.030985, 0.035078, 0.044038, 0.062808, 0.12095, 0.29909, 0.77984", \
                        "0.051868, 0.058099, 0.071650, 0.098168, 0.14824, 0.30292, 0.77978", \
                        "0.088755, 0.099212, 0.12048, 0.16091, 0.23168, 0.36242, 0.78506", \
                        "0.15564, 0.17204, 0.20692, 0.27045, 0.37888, 0.56093, 0.90624");
                }
            }
        }
    }
}
