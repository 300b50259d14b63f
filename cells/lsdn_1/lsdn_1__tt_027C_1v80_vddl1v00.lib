/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0021487;
        leakage_power () {
            value : 0.0020196;
            when : "!A";
        }
        leakage_power () {
            value : 0.0022779;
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
            capacitance : 0.0017971;
            rise_capacitance : 0.0017987;
            fall_capacitance : 0.0017954;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.011400;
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
                    values ("0.24720, 0.31725, 0.50168, 0.99247, 2.3038, 5.8067, 15.161", \
                        "0.25157, 0.32228, 0.50732, 0.99822, 2.3093, 5.8120, 15.166", \
                        "0.26169, 0.33305, 0.51940, 1.0110, 2.3219, 5.8244, 15.179", \
                        "0.28197, 0.35371, 0.54113, 1.0344, 2.3458, 5.8479, 15.202", \
                        "0.30970, 0.38123, 0.56904, 1.0638, 2.3767, 5.8790, 15.233", \
                        "0.33439, 0.40714, 0.59749, 1.0926, 2.4070, 5.9103, 15.264", \
                        "0.33492, 0.40686, 0.59615, 1.0956, 2.4118, 5.9164, 15.271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67771, 0.70741, 0.77109, 0.90971, 1.2462, 2.1344, 4.5054", \
                        "0.67400, 0.70359, 0.76730, 0.90583, 1.2425, 2.1307, 4.5018", \
                        "0.68247, 0.71191, 0.77537, 0.91386, 1.2506, 2.1388, 4.5098", \
                        "0.72392, 0.75322, 0.81647, 0.95512, 1.2918, 2.1799, 4.5511", \
                        "0.83662, 0.86591, 0.92932, 1.0678, 1.4044, 2.2925, 4.6634", \
                        "1.1081, 1.1374, 1.2008, 1.3393, 1.6759, 2.5640, 4.9347", \
                        "1.7414, 1.7706, 1.8340, 1.9729, 2.3099, 3.1977, 5.5686");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21745, 0.31514, 0.57617, 1.2731, 3.1343, 8.1044, 21.376", \
                        "0.21753, 0.31522, 0.57618, 1.2731, 3.1343, 8.1042, 21.376", \
                        "0.21745, 0.31514, 0.57616, 1.2731, 3.1343, 8.1044, 21.376", \
                        "0.21749, 0.31513, 0.57618, 1.2731, 3.1343, 8.1043, 21.376", \
                        "0.21935, 0.31558, 0.57619, 1.2731, 3.1343, 8.1043, 21.376", \
                        "0.22374, 0.32222, 0.58081, 1.2738, 3.1343, 8.1043, 21.376", \
                        "0.22458, 0.32256, 0.58442, 1.2806, 3.1364, 8.1044, 21.376");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11259, 0.13554, 0.19378, 0.34902, 0.78638, 1.9907, 5.2184", \
                        "0.11259, 0.13560, 0.19379, 0.34911, 0.78645, 1.9907, 5.2184", \
                        "0.11284, 0.13562, 0.19387, 0.34911, 0.78640, 1.9907, 5.2183", \
                        "0.11272, 0.13572, 0.19406, 0.34919, 0.78641, 1.9907, 5.2184", \
                        "0.11296, 0.13577, 0.19403, 0.34919, 0.78647, 1.9907, 5.2183", \
                        "0.11306, 0.13598, 0.19415, 0.34927, 0.78648, 1.9907, 5.2184", \
                        "0.11344, 0.13647, 0.19442, 0.34929, 0.78656, 1.9907, 5.2184");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0015000, 0.0019204, 0.0030322, 0.0059981, 0.010485, 0.035177, 0.091763", \
                        "0.0014924, 0.0019180, 0.0030343, 0.0059999, 0.010503, 0.035176, 0.091750", \
                        "0.0014753, 0.0019053, 0.0030315, 0.0060022, 0.010543, 0.035174, 0.091837", \
                        "0.0014484, 0.0018813, 0.0030155, 0.0059989, 0.010656, 0.035171, 0.091863", \
                        "0.0014114, 0.0018440, 0.0029850, 0.0059811, 0.010969, 0.035161, 0.091774", \
                        "0.0013621, 0.0017934, 0.0029317, 0.0059344, 0.011716, 0.035138, 0.091781", \
                        "0.0013058, 0.0017344, 0.0028694, 0.0058749, 0.012963, 0.035096, 0.091775");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0043828, 0.0039921, 0.0029144, -0.000048763, -0.0080069, -0.029249, -0.085950", \
                        "0.0042788, 0.0038882, 0.0028056, -0.00015675, -0.0081121, -0.029352, -0.086055", \
                        "0.0041735, 0.0037828, 0.0026986, -0.00027397, -0.0082227, -0.029461, -0.086164", \
                        "0.0040911, 0.0036951, 0.0026199, -0.00033512, -0.0083074, -0.029551, -0.086260", \
                        "0.0040433, 0.0036494, 0.0025610, -0.00039970, -0.0083597, -0.029597, -0.086303", \
                        "0.0040050, 0.0036092, 0.0025244, -0.00043558, -0.0083863, -0.029626, -0.086339", \
                        "0.0039677, 0.0035675, 0.0024797, -0.00047298, -0.0084152, -0.029655, -0.086360");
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
                    values ("0.24720, 0.31725, 0.50168, 0.99247, 2.3038, 5.8067, 15.161", \
                        "0.25157, 0.32228, 0.50732, 0.99822, 2.3093, 5.8120, 15.166", \
                        "0.26169, 0.33305, 0.51940, 1.0110, 2.3219, 5.8244, 15.179", \
                        "0.28197, 0.35371, 0.54113, 1.0344, 2.3458, 5.8479, 15.202", \
                        "0.30970, 0.38123, 0.56904, 1.0638, 2.3767, 5.8790, 15.233", \
                        "0.33439, 0.40714, 0.59749, 1.0926, 2.4070, 5.9103, 15.264", \
                        "0.33492, 0.40686, 0.59615, 1.0956, 2.4118, 5.9164, 15.271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67771, 0.70741, 0.77109, 0.90971, 1.2462, 2.1344, 4.5054", \
                        "0.67400, 0.70359, 0.76730, 0.90583, 1.2425, 2.1307, 4.5018", \
                        "0.68247, 0.71191, 0.77537, 0.91386, 1.2506, 2.1388, 4.5098", \
                        "0.72392, 0.75322, 0.81647, 0.95512, 1.2918, 2.1799, 4.5511", \
                        "0.83662, 0.86591, 0.92932, 1.0678, 1.4044, 2.2925, 4.6634", \
                        "1.1081, 1.1374, 1.2008, 1.3393, 1.6759, 2.5640, 4.9347", \
                        "1.7414, 1.7706, 1.8340, 1.9729, 2.3099, 3.1977, 5.5686");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21745, 0.31514, 0.57617, 1.2731, 3.1343, 8.1044, 21.376", \
                        "0.21753, 0.31522, 0.57618, 1.2731, 3.1343, 8.1042, 21.376", \
                        "0.21745, 0.31514, 0.57616, 1.2731, 3.1343, 8.1044, 21.376", \
                        "0.21749, 0.31513, 0.57618, 1.2731, 3.1343, 8.1043, 21.376", \
                        "0.21935, 0.31558, 0.57619, 1.2731, 3.1343, 8.1043, 21.376", \
                        "0.22374, 0.32222, 0.58081, 1.2738, 3.1343, 8.1043, 21.376", \
                        "0.22458, 0.32256, 0.58442, 1.2806, 3.1364, 8.1044, 21.376");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11259, 0.13554, 0.19378, 0.34902, 0.78638, 1.9907, 5.2184", \
                        "0.11259, 0.13560, 0.19379, 0.34911, 0.78645, 1.9907, 5.2184", \
                        "0.11284, 0.13562, 0.19387, 0.34911, 0.78640, 1.9907, 5.2183", \
                        "0.11272, 0.13572, 0.19406, 0.34919, 0.78641, 1.9907, 5.2184", \
                        "0.11296, 0.13577, 0.19403, 0.34919, 0.78647, 1.9907, 5.2183", \
                        "0.11306, 0.13598, 0.19415, 0.34927, 0.78648, 1.9907, 5.2184", \
                        "0.11344, 0.13647, 0.19442, 0.34929, 0.78656, 1.9907, 5.2184");
                }
            }
        }
    }
}
