/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ff_n40C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
        cell_leakage_power : 0.018704;
        leakage_power () {
            value : 0.013168;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.016363;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.020168;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.025116;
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
            capacitance : 0.0020240;
            rise_capacitance : 0.0020230;
            fall_capacitance : 0.0020249;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019247;
            rise_capacitance : 0.0019240;
            fall_capacitance : 0.0019255;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072158;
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
                    values ("0.072034, 0.084704, 0.11758, 0.20303, 0.42880, 1.0302, 2.6358", \
                        "0.075815, 0.088450, 0.12123, 0.20680, 0.43269, 1.0342, 2.6397", \
                        "0.084053, 0.096485, 0.12918, 0.21489, 0.44107, 1.0428, 2.6485", \
                        "0.094444, 0.10686, 0.13950, 0.22518, 0.45164, 1.0536, 2.6595", \
                        "0.10293, 0.11532, 0.14774, 0.23337, 0.46000, 1.0623, 2.6683", \
                        "0.099227, 0.11194, 0.14439, 0.22979, 0.45633, 1.0590, 2.6652", \
                        "0.056544, 0.071076, 0.10537, 0.19091, 0.41743, 1.0201, 2.6267");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059513, 0.063575, 0.073151, 0.095753, 0.15252, 0.30246, 0.70220", \
                        "0.064123, 0.068184, 0.077767, 0.10037, 0.15715, 0.30709, 0.70684", \
                        "0.076124, 0.080199, 0.089810, 0.11244, 0.16923, 0.31919, 0.71894", \
                        "0.10279, 0.10701, 0.11684, 0.13964, 0.19647, 0.34641, 0.74616", \
                        "0.14702, 0.15182, 0.16265, 0.18666, 0.24436, 0.39421, 0.79387", \
                        "0.21880, 0.22473, 0.23780, 0.26444, 0.32319, 0.47365, 0.87340", \
                        "0.34603, 0.35361, 0.37024, 0.40286, 0.46625, 0.61665, 1.0166");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044155, 0.060713, 0.10491, 0.22296, 0.53818, 1.3794, 3.6258", \
                        "0.044227, 0.060786, 0.10495, 0.22311, 0.53820, 1.3794, 3.6257", \
                        "0.044256, 0.060737, 0.10500, 0.22309, 0.53809, 1.3794, 3.6257", \
                        "0.044533, 0.061024, 0.10517, 0.22326, 0.53816, 1.3794, 3.6257", \
                        "0.045145, 0.061381, 0.10526, 0.22328, 0.53817, 1.3794, 3.6258", \
                        "0.048132, 0.063442, 0.10595, 0.22355, 0.53847, 1.3794, 3.6258", \
                        "0.057902, 0.071690, 0.11087, 0.22455, 0.53889, 1.3796, 3.6259");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017868, 0.021739, 0.031627, 0.057884, 0.13031, 0.32751, 0.85499", \
                        "0.017879, 0.021745, 0.031630, 0.057879, 0.13032, 0.32752, 0.85507", \
                        "0.017919, 0.021783, 0.031649, 0.057878, 0.13032, 0.32752, 0.85499", \
                        "0.019275, 0.023058, 0.032607, 0.058320, 0.13039, 0.32751, 0.85499", \
                        "0.023737, 0.027498, 0.036715, 0.061460, 0.13191, 0.32768, 0.85506", \
                        "0.031512, 0.035753, 0.045273, 0.068094, 0.13484, 0.32924, 0.85554", \
                        "0.043092, 0.048483, 0.059952, 0.083263, 0.14351, 0.33082, 0.85702");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010634, 0.012315, 0.016717, 0.028169, 0.058480, 0.13925, 0.35443", \
                        "0.010393, 0.012058, 0.016450, 0.027908, 0.058257, 0.13903, 0.35421", \
                        "0.010039, 0.011698, 0.016083, 0.027558, 0.057941, 0.13875, 0.35390", \
                        "0.0098138, 0.011454, 0.015812, 0.027302, 0.057722, 0.13856, 0.35379", \
                        "0.0099442, 0.011575, 0.015906, 0.027385, 0.057815, 0.13870, 0.35400", \
                        "0.011033, 0.012656, 0.016965, 0.028415, 0.058841, 0.13978, 0.35519", \
                        "0.014730, 0.016352, 0.020657, 0.032086, 0.062479, 0.14344, 0.35902");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014759, 0.013190, 0.0089743, -0.0022991, -0.032501, -0.11321, -0.32882", \
                        "0.014497, 0.012929, 0.0087402, -0.0025459, -0.032756, -0.11349, -0.32895", \
                        "0.014275, 0.012722, 0.0085367, -0.0027348, -0.032919, -0.11364, -0.32914", \
                        "0.014171, 0.012626, 0.0084606, -0.0027787, -0.032944, -0.11365, -0.32923", \
                        "0.014448, 0.012905, 0.0087461, -0.0024711, -0.032602, -0.11328, -0.32882", \
                        "0.015666, 0.014118, 0.0099503, -0.0012526, -0.031369, -0.11200, -0.32753", \
                        "0.019391, 0.017814, 0.013614, 0.0023909, -0.027713, -0.10834, -0.32385");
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
                    values ("0.072034, 0.084704, 0.11758, 0.20303, 0.42880, 1.0302, 2.6358", \
                        "0.075815, 0.088450, 0.12123, 0.20680, 0.43269, 1.0342, 2.6397", \
                        "0.084053, 0.096485, 0.12918, 0.21489, 0.44107, 1.0428, 2.6485", \
                        "0.094444, 0.10686, 0.13950, 0.22518, 0.45164, 1.0536, 2.6595", \
                        "0.10293, 0.11532, 0.14774, 0.23337, 0.46000, 1.0623, 2.6683", \
                        "0.099227, 0.11194, 0.14439, 0.22979, 0.45633, 1.0590, 2.6652", \
                        "0.056544, 0.071076, 0.10537, 0.19091, 0.41743, 1.0201, 2.6267");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059513, 0.063575, 0.073151, 0.095753, 0.15252, 0.30246, 0.70220", \
                        "0.064123, 0.068184, 0.077767, 0.10037, 0.15715, 0.30709, 0.70684", \
                        "0.076124, 0.080199, 0.089810, 0.11244, 0.16923, 0.31919, 0.71894", \
                        "0.10279, 0.10701, 0.11684, 0.13964, 0.19647, 0.34641, 0.74616", \
                        "0.14702, 0.15182, 0.16265, 0.18666, 0.24436, 0.39421, 0.79387", \
                        "0.21880, 0.22473, 0.23780, 0.26444, 0.32319, 0.47365, 0.87340", \
                        "0.34603, 0.35361, 0.37024, 0.40286, 0.46625, 0.61665, 1.0166");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044155, 0.060713, 0.10491, 0.22296, 0.53818, 1.3794, 3.6258", \
                        "0.044227, 0.060786, 0.10495, 0.22311, 0.53820, 1.3794, 3.6257", \
                        "0.044256, 0.060737, 0.10500, 0.22309, 0.53809, 1.3794, 3.6257", \
                        "0.044533, 0.061024, 0.10517, 0.22326, 0.53816, 1.3794, 3.6257", \
                        "0.045145, 0.061381, 0.10526, 0.22328, 0.53817, 1.3794, 3.6258", \
                        "0.048132, 0.063442, 0.10595, 0.22355, 0.53847, 1.3794, 3.6258", \
                        "0.057902, 0.071690, 0.11087, 0.22455, 0.53889, 1.3796, 3.6259");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017868, 0.021739, 0.031627, 0.057884, 0.13031, 0.32751, 0.85499", \
                        "0.017879, 0.021745, 0.031630, 0.057879, 0.13032, 0.32752, 0.85507", \
                        "0.017919, 0.021783, 0.031649, 0.057878, 0.13032, 0.32752, 0.85499", \
                        "0.019275, 0.023058, 0.032607, 0.058320, 0.13039, 0.32751, 0.85499", \
                        "0.023737, 0.027498, 0.036715, 0.061460, 0.13191, 0.32768, 0.85506", \
                        "0.031512, 0.035753, 0.045273, 0.068094, 0.13484, 0.32924, 0.85554", \
                        "0.043092, 0.048483, 0.059952, 0.083263, 0.14351, 0.33082, 0.85702");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038897, 0.051594, 0.084351, 0.16975, 0.39548, 0.99693, 2.6025", \
                        "0.042551, 0.055106, 0.087921, 0.17374, 0.39992, 1.0017, 2.6074", \
                        "0.053711, 0.065819, 0.098219, 0.18396, 0.41057, 1.0128, 2.6187", \
                        "0.078137, 0.092620, 0.12485, 0.20974, 0.43613, 1.0387, 2.6451", \
                        "0.11721, 0.13820, 0.18322, 0.27254, 0.49740, 1.0995, 2.7061", \
                        "0.18401, 0.21337, 0.27792, 0.40512, 0.64335, 1.2423, 2.8477", \
                        "0.31325, 0.35154, 0.43844, 0.61932, 0.95570, 1.5792, 3.1784");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013696, 0.016819, 0.024893, 0.046031, 0.10215, 0.25183, 0.65146", \
                        "0.017646, 0.020939, 0.029063, 0.050267, 0.10648, 0.25621, 0.65570", \
                        "0.022510, 0.027627, 0.038319, 0.060013, 0.11624, 0.26587, 0.66557", \
                        "0.025589, 0.033552, 0.050046, 0.080858, 0.13891, 0.28841, 0.68799", \
                        "0.021564, 0.033550, 0.058699, 0.10597, 0.18792, 0.34093, 0.73987", \
                        "-0.0034406, 0.014547, 0.052289, 0.12383, 0.24890, 0.45839, 0.86080", \
                        "-0.084900, -0.057941, -0.00098155, 0.10635, 0.29545, 0.61408, 1.1398");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043940, 0.060614, 0.10505, 0.22320, 0.53820, 1.3794, 3.6256", \
                        "0.043710, 0.060561, 0.10490, 0.22322, 0.53821, 1.3793, 3.6258", \
                        "0.045003, 0.060592, 0.10493, 0.22323, 0.53807, 1.3793, 3.6258", \
                        "0.058417, 0.070721, 0.10832, 0.22326, 0.53818, 1.3794, 3.6257", \
                        "0.081948, 0.099095, 0.13667, 0.23343, 0.53828, 1.3794, 3.6258", \
                        "0.12051, 0.14474, 0.19757, 0.30117, 0.55997, 1.3793, 3.6258", \
                        "0.18827, 0.21923, 0.29250, 0.44038, 0.71109, 1.4168, 3.6259");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091350, 0.013012, 0.023382, 0.051074, 0.12503, 0.32251, 0.85004", \
                        "0.010713, 0.013907, 0.023509, 0.051070, 0.12501, 0.32249, 0.84992", \
                        "0.016927, 0.020477, 0.028257, 0.052100, 0.12502, 0.32253, 0.85005", \
                        "0.027869, 0.033022, 0.044035, 0.065454, 0.12781, 0.32254, 0.85001", \
                        "0.046822, 0.054668, 0.071043, 0.10214, 0.15914, 0.32770, 0.84995", \
                        "0.081656, 0.092917, 0.11730, 0.16369, 0.24605, 0.39433, 0.85659", \
                        "0.15030, 0.16633, 0.20146, 0.26898, 0.39168, 0.60141, 0.99132");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084908, 0.010180, 0.014568, 0.026016, 0.056330, 0.13709, 0.35229", \
                        "0.0083037, 0.0099770, 0.014376, 0.025882, 0.056271, 0.13707, 0.35229", \
                        "0.0082173, 0.0098527, 0.014190, 0.025685, 0.056130, 0.13701, 0.35227", \
                        "0.0082712, 0.0098675, 0.014132, 0.025543, 0.055983, 0.13691, 0.35222", \
                        "0.0086411, 0.010186, 0.014350, 0.025609, 0.055882, 0.13677, 0.35216", \
                        "0.0097986, 0.011241, 0.015249, 0.026261, 0.056206, 0.13680, 0.35213", \
                        "0.012994, 0.014225, 0.017890, 0.028446, 0.057765, 0.13767, 0.35251");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0011743, -0.0026704, -0.0068224, -0.018085, -0.048294, -0.12901, -0.34460", \
                        "-0.0013131, -0.0027877, -0.0068685, -0.018079, -0.048249, -0.12895, -0.34453", \
                        "-0.0015400, -0.0030027, -0.0070415, -0.018161, -0.048265, -0.12899, -0.34457", \
                        "-0.0017127, -0.0032123, -0.0072781, -0.018321, -0.048346, -0.12896, -0.34452", \
                        "-0.0015566, -0.0031565, -0.0073654, -0.018506, -0.048478, -0.12902, -0.34453", \
                        "-0.00045802, -0.0022481, -0.0067724, -0.018293, -0.048484, -0.12906, -0.34454", \
                        "0.0029233, 0.00089955, -0.0041589, -0.016565, -0.047625, -0.12870, -0.34438");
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
                    values ("0.038897, 0.051594, 0.084351, 0.16975, 0.39548, 0.99693, 2.6025", \
                        "0.042551, 0.055106, 0.087921, 0.17374, 0.39992, 1.0017, 2.6074", \
                        "0.053711, 0.065819, 0.098219, 0.18396, 0.41057, 1.0128, 2.6187", \
                        "0.078137, 0.092620, 0.12485, 0.20974, 0.43613, 1.0387, 2.6451", \
                        "0.11721, 0.13820, 0.18322, 0.27254, 0.49740, 1.0995, 2.7061", \
                        "0.18401, 0.21337, 0.27792, 0.40512, 0.64335, 1.2423, 2.8477", \
                        "0.31325, 0.35154, 0.43844, 0.61932, 0.95570, 1.5792, 3.1784");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013696, 0.016819, 0.024893, 0.046031, 0.10215, 0.25183, 0.65146", \
                        "0.017646, 0.020939, 0.029063, 0.050267, 0.10648, 0.25621, 0.65570", \
                        "0.022510, 0.027627, 0.038319, 0.060013, 0.11624, 0.26587, 0.66557", \
                        "0.025589, 0.033552, 0.050046, 0.080858, 0.13891, 0.28841, 0.68799", \
                        "0.021564, 0.033550, 0.058699, 0.10597, 0.18792, 0.34093, 0.73987", \
                        "-0.0034406, 0.014547, 0.052289, 0.12383, 0.24890, 0.45839, 0.86080", \
                        "-0.084900, -0.057941, -0.00098155, 0.10635, 0.29545, 0.61408, 1.1398");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043940, 0.060614, 0.10505, 0.22320, 0.53820, 1.3794, 3.6256", \
                        "0.043710, 0.060561, 0.10490, 0.22322, 0.53821, 1.3793, 3.6258", \
                        "0.045003, 0.060592, 0.10493, 0.22323, 0.53807, 1.3793, 3.6258", \
                        "0.058417, 0.070721, 0.10832, 0.22326, 0.53818, 1.3794, 3.6257", \
                        "0.081948, 0.099095, 0.13667, 0.23343, 0.53828, 1.3794, 3.6258", \
                        "0.12051, 0.14474, 0.19757, 0.30117, 0.55997, 1.3793, 3.6258", \
                        "0.18827, 0.21923, 0.29250, 0.44038, 0.71109, 1.4168, 3.6259");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091350, 0.013012, 0.023382, 0.051074, 0.12503, 0.32251, 0.85004", \
                        "0.010713, 0.013907, 0.023509, 0.051070, 0.12501, 0.32249, 0.84992", \
                        "0.016927, 0.020477, 0.028257, 0.052100, 0.12502, 0.32253, 0.85005", \
                        "0.027869, 0.033022, 0.044035, 0.065454, 0.12781, 0.32254, 0.85001", \
                        "0.046822, 0.054668, 0.071043, 0.10214, 0.15914, 0.32770, 0.84995", \
                        "0.081656, 0.092917, 0.11730, 0.16369, 0.24605, 0.39433, 0.85659", \
                        "0.15030, 0.16633, 0.20146, 0.26898, 0.39168, 0.60141, 0.99132");
                }
            }
        }
    }
}
