/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95") {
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
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.039754;
        leakage_power () {
            value : 0.037070;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.037070;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.041567;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.043312;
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
            capacitance : 0.0048205;
            rise_capacitance : 0.0048205;
            fall_capacitance : 0.0048205;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022097;
            rise_capacitance : 0.0022062;
            fall_capacitance : 0.0022131;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072561;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058501, 0.071588, 0.10503, 0.19130, 0.41757, 1.0193, 2.6250", \
                        "0.062026, 0.075005, 0.10836, 0.19488, 0.42155, 1.0236, 2.6294", \
                        "0.068454, 0.081215, 0.11442, 0.20105, 0.42823, 1.0306, 2.6366", \
                        "0.077310, 0.089999, 0.12294, 0.20933, 0.43678, 1.0397, 2.6461", \
                        "0.087956, 0.10046, 0.13299, 0.21902, 0.44639, 1.0498, 2.6566", \
                        "0.097837, 0.11030, 0.14222, 0.22730, 0.45411, 1.0576, 2.6650", \
                        "0.097077, 0.11089, 0.14240, 0.22602, 0.45136, 1.0540, 2.6615");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16663, 0.17216, 0.18386, 0.20654, 0.25143, 0.35208, 0.61031", \
                        "0.16847, 0.17396, 0.18563, 0.20830, 0.25321, 0.35385, 0.61211", \
                        "0.17889, 0.18436, 0.19598, 0.21865, 0.26354, 0.36416, 0.62234", \
                        "0.20467, 0.21015, 0.22177, 0.24442, 0.28931, 0.38997, 0.64821", \
                        "0.24902, 0.25452, 0.26614, 0.28880, 0.33372, 0.43438, 0.69265", \
                        "0.32176, 0.32728, 0.33893, 0.36170, 0.40683, 0.50797, 0.76653", \
                        "0.45961, 0.46511, 0.47681, 0.49963, 0.54478, 0.64579, 0.90470");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049673, 0.066138, 0.11024, 0.22835, 0.54319, 1.3844, 3.6307", \
                        "0.049697, 0.066259, 0.11034, 0.22815, 0.54308, 1.3844, 3.6308", \
                        "0.049700, 0.066174, 0.11035, 0.22837, 0.54327, 1.3843, 3.6309", \
                        "0.050239, 0.066653, 0.11059, 0.22825, 0.54327, 1.3843, 3.6306", \
                        "0.051417, 0.067369, 0.11097, 0.22864, 0.54332, 1.3844, 3.6307", \
                        "0.057263, 0.071035, 0.11193, 0.22871, 0.54346, 1.3845, 3.6308", \
                        "0.069634, 0.080473, 0.11606, 0.22912, 0.54394, 1.3849, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023847, 0.027339, 0.035331, 0.053273, 0.096830, 0.21582, 0.55017", \
                        "0.023850, 0.027362, 0.035341, 0.053297, 0.096834, 0.21582, 0.55022", \
                        "0.023838, 0.027377, 0.035347, 0.053332, 0.096821, 0.21580, 0.55021", \
                        "0.023859, 0.027346, 0.035366, 0.053334, 0.096815, 0.21582, 0.55017", \
                        "0.024013, 0.027522, 0.035470, 0.053398, 0.096881, 0.21583, 0.55020", \
                        "0.024015, 0.027582, 0.035611, 0.053657, 0.097341, 0.21664, 0.55053", \
                        "0.024158, 0.027691, 0.035738, 0.053728, 0.097302, 0.21647, 0.55144");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029366, 0.031124, 0.035602, 0.047162, 0.077555, 0.15837, 0.37357", \
                        "0.029325, 0.031063, 0.035534, 0.047133, 0.077577, 0.15843, 0.37363", \
                        "0.029530, 0.031229, 0.035669, 0.047268, 0.077807, 0.15868, 0.37395", \
                        "0.030875, 0.032541, 0.036936, 0.048528, 0.079091, 0.16006, 0.37538", \
                        "0.034700, 0.036330, 0.040659, 0.052169, 0.082724, 0.16376, 0.37918", \
                        "0.043952, 0.045518, 0.049752, 0.061153, 0.091610, 0.17266, 0.38823", \
                        "0.065255, 0.066753, 0.070861, 0.082090, 0.11237, 0.19334, 0.40907");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052401, 0.050957, 0.047035, 0.036063, 0.0060442, -0.074619, -0.29025", \
                        "0.051094, 0.049655, 0.045700, 0.034714, 0.0047028, -0.075955, -0.29146", \
                        "0.050257, 0.048804, 0.044841, 0.033847, 0.0038294, -0.076821, -0.29231", \
                        "0.050384, 0.048925, 0.044948, 0.033946, 0.0039232, -0.076717, -0.29227", \
                        "0.051470, 0.050005, 0.046029, 0.035016, 0.0050230, -0.075628, -0.29120", \
                        "0.054155, 0.052690, 0.048700, 0.037691, 0.0076791, -0.072944, -0.28847", \
                        "0.060861, 0.059377, 0.055386, 0.044388, 0.014377, -0.066239, -0.28175");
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
                    values ("0.058501, 0.071588, 0.10503, 0.19130, 0.41757, 1.0193, 2.6250", \
                        "0.062026, 0.075005, 0.10836, 0.19488, 0.42155, 1.0236, 2.6294", \
                        "0.068454, 0.081215, 0.11442, 0.20105, 0.42823, 1.0306, 2.6366", \
                        "0.077310, 0.089999, 0.12294, 0.20933, 0.43678, 1.0397, 2.6461", \
                        "0.087956, 0.10046, 0.13299, 0.21902, 0.44639, 1.0498, 2.6566", \
                        "0.097837, 0.11030, 0.14222, 0.22730, 0.45411, 1.0576, 2.6650", \
                        "0.097077, 0.11089, 0.14240, 0.22602, 0.45136, 1.0540, 2.6615");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16663, 0.17216, 0.18386, 0.20654, 0.25143, 0.35208, 0.61031", \
                        "0.16847, 0.17396, 0.18563, 0.20830, 0.25321, 0.35385, 0.61211", \
                        "0.17889, 0.18436, 0.19598, 0.21865, 0.26354, 0.36416, 0.62234", \
                        "0.20467, 0.21015, 0.22177, 0.24442, 0.28931, 0.38997, 0.64821", \
                        "0.24902, 0.25452, 0.26614, 0.28880, 0.33372, 0.43438, 0.69265", \
                        "0.32176, 0.32728, 0.33893, 0.36170, 0.40683, 0.50797, 0.76653", \
                        "0.45961, 0.46511, 0.47681, 0.49963, 0.54478, 0.64579, 0.90470");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049673, 0.066138, 0.11024, 0.22835, 0.54319, 1.3844, 3.6307", \
                        "0.049697, 0.066259, 0.11034, 0.22815, 0.54308, 1.3844, 3.6308", \
                        "0.049700, 0.066174, 0.11035, 0.22837, 0.54327, 1.3843, 3.6309", \
                        "0.050239, 0.066653, 0.11059, 0.22825, 0.54327, 1.3843, 3.6306", \
                        "0.051417, 0.067369, 0.11097, 0.22864, 0.54332, 1.3844, 3.6307", \
                        "0.057263, 0.071035, 0.11193, 0.22871, 0.54346, 1.3845, 3.6308", \
                        "0.069634, 0.080473, 0.11606, 0.22912, 0.54394, 1.3849, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023847, 0.027339, 0.035331, 0.053273, 0.096830, 0.21582, 0.55017", \
                        "0.023850, 0.027362, 0.035341, 0.053297, 0.096834, 0.21582, 0.55022", \
                        "0.023838, 0.027377, 0.035347, 0.053332, 0.096821, 0.21580, 0.55021", \
                        "0.023859, 0.027346, 0.035366, 0.053334, 0.096815, 0.21582, 0.55017", \
                        "0.024013, 0.027522, 0.035470, 0.053398, 0.096881, 0.21583, 0.55020", \
                        "0.024015, 0.027582, 0.035611, 0.053657, 0.097341, 0.21664, 0.55053", \
                        "0.024158, 0.027691, 0.035738, 0.053728, 0.097302, 0.21647, 0.55144");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056351, 0.068889, 0.10169, 0.18735, 0.41336, 1.0150, 2.6207", \
                        "0.060695, 0.073054, 0.10572, 0.19168, 0.41823, 1.0203, 2.6262", \
                        "0.071690, 0.083879, 0.11619, 0.20181, 0.42875, 1.0314, 2.6377", \
                        "0.094982, 0.10813, 0.14041, 0.22568, 0.45226, 1.0554, 2.6623", \
                        "0.13466, 0.15214, 0.19200, 0.28114, 0.50764, 1.1106, 2.7180", \
                        "0.20369, 0.22866, 0.28430, 0.39798, 0.63653, 1.2397, 2.8471", \
                        "0.34415, 0.37721, 0.45259, 0.60943, 0.91233, 1.5396, 3.1472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012333, 0.014552, 0.020152, 0.034250, 0.070796, 0.16759, 0.42557", \
                        "0.016728, 0.019041, 0.024425, 0.038442, 0.074974, 0.17176, 0.42973", \
                        "0.022388, 0.025826, 0.033365, 0.048431, 0.084826, 0.18155, 0.43949", \
                        "0.027008, 0.032200, 0.043677, 0.066432, 0.10799, 0.20437, 0.46218", \
                        "0.024983, 0.032841, 0.050337, 0.085217, 0.14841, 0.25786, 0.51479", \
                        "0.0014711, 0.013376, 0.039986, 0.093296, 0.19016, 0.35557, 0.63787", \
                        "-0.080959, -0.062832, -0.022226, 0.058994, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049059, 0.065678, 0.10999, 0.22805, 0.54306, 1.3844, 3.6308", \
                        "0.049057, 0.065613, 0.11000, 0.22814, 0.54309, 1.3844, 3.6308", \
                        "0.049242, 0.065725, 0.11002, 0.22817, 0.54323, 1.3844, 3.6309", \
                        "0.055474, 0.070134, 0.11144, 0.22825, 0.54322, 1.3845, 3.6307", \
                        "0.076455, 0.090772, 0.12809, 0.23424, 0.54331, 1.3844, 3.6309", \
                        "0.11618, 0.13339, 0.17557, 0.27667, 0.55661, 1.3845, 3.6307", \
                        "0.17925, 0.20150, 0.25634, 0.37890, 0.65156, 1.4084, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091264, 0.011749, 0.018531, 0.036248, 0.083596, 0.21033, 0.54900", \
                        "0.011062, 0.013063, 0.018954, 0.036183, 0.083591, 0.21035, 0.54894", \
                        "0.017150, 0.019569, 0.024983, 0.038963, 0.083590, 0.21033, 0.54893", \
                        "0.027474, 0.031151, 0.039195, 0.055049, 0.091225, 0.21038, 0.54902", \
                        "0.045361, 0.051009, 0.063253, 0.087100, 0.13016, 0.22673, 0.54901", \
                        "0.077546, 0.086265, 0.10498, 0.14104, 0.20561, 0.31563, 0.57933", \
                        "0.13804, 0.15216, 0.18124, 0.23581, 0.33211, 0.49791, 0.77571");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011697, 0.013374, 0.017775, 0.029270, 0.059635, 0.14041, 0.35562", \
                        "0.011504, 0.013158, 0.017543, 0.029077, 0.059525, 0.14037, 0.35560", \
                        "0.011380, 0.013001, 0.017346, 0.028860, 0.059340, 0.14027, 0.35556", \
                        "0.011300, 0.012914, 0.017218, 0.028656, 0.059108, 0.14009, 0.35545", \
                        "0.011263, 0.012868, 0.017143, 0.028533, 0.058904, 0.13986, 0.35534", \
                        "0.011809, 0.013323, 0.017468, 0.028702, 0.058911, 0.13972, 0.35518", \
                        "0.014468, 0.015760, 0.019521, 0.030244, 0.059862, 0.14017, 0.35530");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00042965, -0.0011443, -0.0053755, -0.016698, -0.046913, -0.12763, -0.34323", \
                        "0.00028436, -0.0012808, -0.0054923, -0.016786, -0.046999, -0.12771, -0.34328", \
                        "0.00010274, -0.0014428, -0.0056241, -0.016880, -0.047063, -0.12774, -0.34330", \
                        "-0.000038690, -0.0015877, -0.0057579, -0.016979, -0.047124, -0.12780, -0.34336", \
                        "0.00010286, -0.0014969, -0.0057344, -0.017008, -0.047156, -0.12782, -0.34337", \
                        "0.0011156, -0.00057334, -0.0050066, -0.016561, -0.046938, -0.12771, -0.34331", \
                        "0.0043389, 0.0025145, -0.0022227, -0.014372, -0.045559, -0.12699, -0.34294");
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
                    values ("0.056351, 0.068889, 0.10169, 0.18735, 0.41336, 1.0150, 2.6207", \
                        "0.060695, 0.073054, 0.10572, 0.19168, 0.41823, 1.0203, 2.6262", \
                        "0.071690, 0.083879, 0.11619, 0.20181, 0.42875, 1.0314, 2.6377", \
                        "0.094982, 0.10813, 0.14041, 0.22568, 0.45226, 1.0554, 2.6623", \
                        "0.13466, 0.15214, 0.19200, 0.28114, 0.50764, 1.1106, 2.7180", \
                        "0.20369, 0.22866, 0.28430, 0.39798, 0.63653, 1.2397, 2.8471", \
                        "0.34415, 0.37721, 0.45259, 0.60943, 0.91233, 1.5396, 3.1472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012333, 0.014552, 0.020152, 0.034250, 0.070796, 0.16759, 0.42557", \
                        "0.016728, 0.019041, 0.024425, 0.038442, 0.074974, 0.17176, 0.42973", \
                        "0.022388, 0.025826, 0.033365, 0.048431, 0.084826, 0.18155, 0.43949", \
                        "0.027008, 0.032200, 0.043677, 0.066432, 0.10799, 0.20437, 0.46218", \
                        "0.024983, 0.032841, 0.050337, 0.085217, 0.14841, 0.25786, 0.51479", \
                        "0.0014711, 0.013376, 0.039986, 0.093296, 0.19016, 0.35557, 0.63787", \
                        "-0.080959, -0.062832, -0.022226, 0.058994, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049059, 0.065678, 0.10999, 0.22805, 0.54306, 1.3844, 3.6308", \
                        "0.049057, 0.065613, 0.11000, 0.22814, 0.54309, 1.3844, 3.6308", \
                        "0.049242, 0.065725, 0.11002, 0.22817, 0.54323, 1.3844, 3.6309", \
                        "0.055474, 0.070134, 0.11144, 0.22825, 0.54322, 1.3845, 3.6307", \
                        "0.076455, 0.090772, 0.12809, 0.23424, 0.54331, 1.3844, 3.6309", \
                        "0.11618, 0.13339, 0.17557, 0.27667, 0.55661, 1.3845, 3.6307", \
                        "0.17925, 0.20150, 0.25634, 0.37890, 0.65156, 1.4084, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091264, 0.011749, 0.018531, 0.036248, 0.083596, 0.21033, 0.54900", \
                        "0.011062, 0.013063, 0.018954, 0.036183, 0.083591, 0.21035, 0.54894", \
                        "0.017150, 0.019569, 0.024983, 0.038963, 0.083590, 0.21033, 0.54893", \
                        "0.027474, 0.031151, 0.039195, 0.055049, 0.091225, 0.21038, 0.54902", \
                        "0.045361, 0.051009, 0.063253, 0.087100, 0.13016, 0.22673, 0.54901", \
                        "0.077546, 0.086265, 0.10498, 0.14104, 0.20561, 0.31563, 0.57933", \
                        "0.13804, 0.15216, 0.18124, 0.23581, 0.33211, 0.49791, 0.77571");
                }
            }
        }
    }
}
