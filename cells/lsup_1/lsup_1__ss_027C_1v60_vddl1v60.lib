/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v60") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.014353;
        leakage_power () {
            value : 0.014389;
            when : "!A";
        }
        leakage_power () {
            value : 0.014317;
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
            capacitance : 0.0045495;
            rise_capacitance : 0.0045497;
            fall_capacitance : 0.0045492;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.068549;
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
                    values ("0.085023, 0.099634, 0.13577, 0.22726, 0.46878, 1.1114, 2.8271", \
                        "0.090733, 0.10530, 0.14152, 0.23317, 0.47473, 1.1174, 2.8331", \
                        "0.10381, 0.11832, 0.15467, 0.24669, 0.48859, 1.1314, 2.8471", \
                        "0.13168, 0.14609, 0.18232, 0.27463, 0.51702, 1.1601, 2.8760", \
                        "0.18160, 0.19627, 0.23285, 0.32519, 0.56788, 1.2114, 2.9275", \
                        "0.27192, 0.28703, 0.32396, 0.41651, 0.65978, 1.3036, 3.0201", \
                        "0.44695, 0.46319, 0.50100, 0.59340, 0.83642, 1.4812, 3.1980");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.40992, 0.42133, 0.44537, 0.49225, 0.58592, 0.79910, 1.3499", \
                        "0.40891, 0.42036, 0.44440, 0.49129, 0.58500, 0.79815, 1.3491", \
                        "0.41739, 0.42882, 0.45276, 0.49957, 0.59326, 0.80645, 1.3573", \
                        "0.44984, 0.46123, 0.48513, 0.53191, 0.62557, 0.83872, 1.3896", \
                        "0.53365, 0.54510, 0.56900, 0.61574, 0.70934, 0.92255, 1.4734", \
                        "0.70091, 0.71230, 0.73620, 0.78291, 0.87647, 1.0896, 1.6406", \
                        "1.0018, 1.0133, 1.0373, 1.0843, 1.1784, 1.3921, 1.9430");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051189, 0.068541, 0.11419, 0.23754, 0.56887, 1.4552, 3.8232", \
                        "0.051254, 0.068536, 0.11419, 0.23755, 0.56896, 1.4552, 3.8232", \
                        "0.051248, 0.068524, 0.11409, 0.23753, 0.56888, 1.4552, 3.8232", \
                        "0.051460, 0.068571, 0.11415, 0.23744, 0.56901, 1.4552, 3.8232", \
                        "0.053658, 0.070483, 0.11533, 0.23786, 0.56894, 1.4552, 3.8232", \
                        "0.057802, 0.073774, 0.11749, 0.23902, 0.56979, 1.4552, 3.8232", \
                        "0.066968, 0.080898, 0.12111, 0.23981, 0.57069, 1.4562, 3.8233");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050991, 0.057473, 0.073535, 0.11113, 0.20552, 0.46621, 1.1941", \
                        "0.050773, 0.057649, 0.073559, 0.11116, 0.20547, 0.46626, 1.1942", \
                        "0.050843, 0.057686, 0.073611, 0.11116, 0.20553, 0.46627, 1.1942", \
                        "0.050873, 0.057594, 0.073478, 0.11118, 0.20555, 0.46628, 1.1940", \
                        "0.050960, 0.057554, 0.073539, 0.11115, 0.20555, 0.46609, 1.1940", \
                        "0.050756, 0.057402, 0.073604, 0.11117, 0.20553, 0.46628, 1.1940", \
                        "0.051360, 0.057986, 0.074135, 0.11188, 0.20664, 0.46704, 1.1940");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017487, 0.018627, 0.021582, 0.029263, 0.049648, 0.10401, 0.24895", \
                        "0.017398, 0.018540, 0.021500, 0.029195, 0.049587, 0.10395, 0.24889", \
                        "0.017327, 0.018462, 0.021432, 0.029160, 0.049583, 0.10396, 0.24891", \
                        "0.017479, 0.018603, 0.021572, 0.029325, 0.049790, 0.10419, 0.24916", \
                        "0.018499, 0.019612, 0.022558, 0.030305, 0.050800, 0.10525, 0.25025", \
                        "0.021376, 0.022481, 0.025402, 0.033130, 0.053624, 0.10811, 0.25318", \
                        "0.028364, 0.029452, 0.032342, 0.040041, 0.060515, 0.11503, 0.26020");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031948, 0.030946, 0.028230, 0.020808, 0.00060070, -0.053706, -0.19885", \
                        "0.031100, 0.030102, 0.027384, 0.019956, -0.00024491, -0.054555, -0.19970", \
                        "0.030269, 0.029266, 0.026538, 0.019103, -0.0011069, -0.055416, -0.20055", \
                        "0.029640, 0.028633, 0.025905, 0.018464, -0.0017525, -0.056059, -0.20120", \
                        "0.029325, 0.028325, 0.025597, 0.018155, -0.0020733, -0.056370, -0.20151", \
                        "0.029613, 0.028600, 0.025870, 0.018418, -0.0018112, -0.056117, -0.20124", \
                        "0.030453, 0.029447, 0.026715, 0.019260, -0.00096482, -0.055271, -0.20040");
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
                    values ("0.085023, 0.099634, 0.13577, 0.22726, 0.46878, 1.1114, 2.8271", \
                        "0.090733, 0.10530, 0.14152, 0.23317, 0.47473, 1.1174, 2.8331", \
                        "0.10381, 0.11832, 0.15467, 0.24669, 0.48859, 1.1314, 2.8471", \
                        "0.13168, 0.14609, 0.18232, 0.27463, 0.51702, 1.1601, 2.8760", \
                        "0.18160, 0.19627, 0.23285, 0.32519, 0.56788, 1.2114, 2.9275", \
                        "0.27192, 0.28703, 0.32396, 0.41651, 0.65978, 1.3036, 3.0201", \
                        "0.44695, 0.46319, 0.50100, 0.59340, 0.83642, 1.4812, 3.1980");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.40992, 0.42133, 0.44537, 0.49225, 0.58592, 0.79910, 1.3499", \
                        "0.40891, 0.42036, 0.44440, 0.49129, 0.58500, 0.79815, 1.3491", \
                        "0.41739, 0.42882, 0.45276, 0.49957, 0.59326, 0.80645, 1.3573", \
                        "0.44984, 0.46123, 0.48513, 0.53191, 0.62557, 0.83872, 1.3896", \
                        "0.53365, 0.54510, 0.56900, 0.61574, 0.70934, 0.92255, 1.4734", \
                        "0.70091, 0.71230, 0.73620, 0.78291, 0.87647, 1.0896, 1.6406", \
                        "1.0018, 1.0133, 1.0373, 1.0843, 1.1784, 1.3921, 1.9430");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051189, 0.068541, 0.11419, 0.23754, 0.56887, 1.4552, 3.8232", \
                        "0.051254, 0.068536, 0.11419, 0.23755, 0.56896, 1.4552, 3.8232", \
                        "0.051248, 0.068524, 0.11409, 0.23753, 0.56888, 1.4552, 3.8232", \
                        "0.051460, 0.068571, 0.11415, 0.23744, 0.56901, 1.4552, 3.8232", \
                        "0.053658, 0.070483, 0.11533, 0.23786, 0.56894, 1.4552, 3.8232", \
                        "0.057802, 0.073774, 0.11749, 0.23902, 0.56979, 1.4552, 3.8232", \
                        "0.066968, 0.080898, 0.12111, 0.23981, 0.57069, 1.4562, 3.8233");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050991, 0.057473, 0.073535, 0.11113, 0.20552, 0.46621, 1.1941", \
                        "0.050773, 0.057649, 0.073559, 0.11116, 0.20547, 0.46626, 1.1942", \
                        "0.050843, 0.057686, 0.073611, 0.11116, 0.20553, 0.46627, 1.1942", \
                        "0.050873, 0.057594, 0.073478, 0.11118, 0.20555, 0.46628, 1.1940", \
                        "0.050960, 0.057554, 0.073539, 0.11115, 0.20555, 0.46609, 1.1940", \
                        "0.050756, 0.057402, 0.073604, 0.11117, 0.20553, 0.46628, 1.1940", \
                        "0.051360, 0.057986, 0.074135, 0.11188, 0.20664, 0.46704, 1.1940");
                }
            }
        }
    }
}
