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
            capacitance : 0.0048407;
            rise_capacitance : 0.0048407;
            fall_capacitance : 0.0048407;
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
            rise_capacitance : 0.0022063;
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
                    values ("0.058361, 0.071462, 0.10492, 0.19115, 0.41739, 1.0191, 2.6248", \
                        "0.061856, 0.074821, 0.10820, 0.19473, 0.42142, 1.0234, 2.6292", \
                        "0.068189, 0.080939, 0.11417, 0.20077, 0.42798, 1.0304, 2.6364", \
                        "0.076850, 0.089546, 0.12253, 0.20888, 0.43638, 1.0393, 2.6457", \
                        "0.087300, 0.099807, 0.13235, 0.21835, 0.44576, 1.0492, 2.6560", \
                        "0.096843, 0.10931, 0.14124, 0.22629, 0.45314, 1.0566, 2.6640", \
                        "0.095682, 0.10951, 0.14101, 0.22466, 0.44997, 1.0527, 2.6602");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16546, 0.17095, 0.18254, 0.20506, 0.24972, 0.35017, 0.60834", \
                        "0.16730, 0.17275, 0.18432, 0.20682, 0.25149, 0.35195, 0.61005", \
                        "0.17771, 0.18314, 0.19468, 0.21716, 0.26182, 0.36229, 0.62039", \
                        "0.20354, 0.20897, 0.22050, 0.24296, 0.28762, 0.38809, 0.64636", \
                        "0.24796, 0.25337, 0.26491, 0.28742, 0.33209, 0.43255, 0.69081", \
                        "0.32071, 0.32617, 0.33773, 0.36033, 0.40523, 0.50622, 0.76464", \
                        "0.45858, 0.46404, 0.47565, 0.49829, 0.54320, 0.64404, 0.90295");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049686, 0.066137, 0.11031, 0.22834, 0.54315, 1.3844, 3.6307", \
                        "0.049723, 0.066206, 0.11033, 0.22834, 0.54324, 1.3844, 3.6306", \
                        "0.049723, 0.066209, 0.11035, 0.22835, 0.54327, 1.3845, 3.6307", \
                        "0.050246, 0.066728, 0.11059, 0.22829, 0.54328, 1.3844, 3.6306", \
                        "0.051421, 0.067394, 0.11100, 0.22858, 0.54336, 1.3844, 3.6309", \
                        "0.057242, 0.070994, 0.11194, 0.22880, 0.54348, 1.3846, 3.6307", \
                        "0.069706, 0.080504, 0.11598, 0.22912, 0.54385, 1.3849, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023623, 0.027110, 0.035030, 0.052912, 0.096438, 0.21558, 0.55018", \
                        "0.023637, 0.027112, 0.035051, 0.052949, 0.096434, 0.21554, 0.55017", \
                        "0.023629, 0.027104, 0.035062, 0.052928, 0.096431, 0.21558, 0.55017", \
                        "0.023637, 0.027135, 0.035075, 0.052948, 0.096455, 0.21558, 0.55018", \
                        "0.023825, 0.027277, 0.035187, 0.053054, 0.096467, 0.21558, 0.55019", \
                        "0.023804, 0.027297, 0.035308, 0.053279, 0.096964, 0.21645, 0.55053", \
                        "0.023918, 0.027439, 0.035428, 0.053345, 0.096921, 0.21626, 0.55144");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029378, 0.031136, 0.035625, 0.047163, 0.077553, 0.15836, 0.37357", \
                        "0.029326, 0.031059, 0.035537, 0.047127, 0.077566, 0.15844, 0.37364", \
                        "0.029529, 0.031221, 0.035673, 0.047271, 0.077810, 0.15870, 0.37395", \
                        "0.030869, 0.032542, 0.036933, 0.048521, 0.079086, 0.16006, 0.37537", \
                        "0.034683, 0.036313, 0.040641, 0.052158, 0.082708, 0.16375, 0.37916", \
                        "0.043909, 0.045477, 0.049713, 0.061114, 0.091571, 0.17261, 0.38819", \
                        "0.065184, 0.066684, 0.070788, 0.082021, 0.11230, 0.19327, 0.40900");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051910, 0.050488, 0.046563, 0.035599, 0.0055756, -0.075088, -0.29061", \
                        "0.050626, 0.049170, 0.045233, 0.034249, 0.0042164, -0.076428, -0.29193", \
                        "0.049782, 0.048336, 0.044374, 0.033381, 0.0033536, -0.077261, -0.29277", \
                        "0.049915, 0.048459, 0.044486, 0.033474, 0.0034520, -0.077188, -0.29275", \
                        "0.051001, 0.049535, 0.045562, 0.034554, 0.0045489, -0.076090, -0.29163", \
                        "0.053692, 0.052228, 0.048242, 0.037230, 0.0072179, -0.073409, -0.28894", \
                        "0.060391, 0.058911, 0.054922, 0.043923, 0.013911, -0.066706, -0.28222");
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
                    values ("0.058361, 0.071462, 0.10492, 0.19115, 0.41739, 1.0191, 2.6248", \
                        "0.061856, 0.074821, 0.10820, 0.19473, 0.42142, 1.0234, 2.6292", \
                        "0.068189, 0.080939, 0.11417, 0.20077, 0.42798, 1.0304, 2.6364", \
                        "0.076850, 0.089546, 0.12253, 0.20888, 0.43638, 1.0393, 2.6457", \
                        "0.087300, 0.099807, 0.13235, 0.21835, 0.44576, 1.0492, 2.6560", \
                        "0.096843, 0.10931, 0.14124, 0.22629, 0.45314, 1.0566, 2.6640", \
                        "0.095682, 0.10951, 0.14101, 0.22466, 0.44997, 1.0527, 2.6602");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16546, 0.17095, 0.18254, 0.20506, 0.24972, 0.35017, 0.60834", \
                        "0.16730, 0.17275, 0.18432, 0.20682, 0.25149, 0.35195, 0.61005", \
                        "0.17771, 0.18314, 0.19468, 0.21716, 0.26182, 0.36229, 0.62039", \
                        "0.20354, 0.20897, 0.22050, 0.24296, 0.28762, 0.38809, 0.64636", \
                        "0.24796, 0.25337, 0.26491, 0.28742, 0.33209, 0.43255, 0.69081", \
                        "0.32071, 0.32617, 0.33773, 0.36033, 0.40523, 0.50622, 0.76464", \
                        "0.45858, 0.46404, 0.47565, 0.49829, 0.54320, 0.64404, 0.90295");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049686, 0.066137, 0.11031, 0.22834, 0.54315, 1.3844, 3.6307", \
                        "0.049723, 0.066206, 0.11033, 0.22834, 0.54324, 1.3844, 3.6306", \
                        "0.049723, 0.066209, 0.11035, 0.22835, 0.54327, 1.3845, 3.6307", \
                        "0.050246, 0.066728, 0.11059, 0.22829, 0.54328, 1.3844, 3.6306", \
                        "0.051421, 0.067394, 0.11100, 0.22858, 0.54336, 1.3844, 3.6309", \
                        "0.057242, 0.070994, 0.11194, 0.22880, 0.54348, 1.3846, 3.6307", \
                        "0.069706, 0.080504, 0.11598, 0.22912, 0.54385, 1.3849, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023623, 0.027110, 0.035030, 0.052912, 0.096438, 0.21558, 0.55018", \
                        "0.023637, 0.027112, 0.035051, 0.052949, 0.096434, 0.21554, 0.55017", \
                        "0.023629, 0.027104, 0.035062, 0.052928, 0.096431, 0.21558, 0.55017", \
                        "0.023637, 0.027135, 0.035075, 0.052948, 0.096455, 0.21558, 0.55018", \
                        "0.023825, 0.027277, 0.035187, 0.053054, 0.096467, 0.21558, 0.55019", \
                        "0.023804, 0.027297, 0.035308, 0.053279, 0.096964, 0.21645, 0.55053", \
                        "0.023918, 0.027439, 0.035428, 0.053345, 0.096921, 0.21626, 0.55144");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056349, 0.068888, 0.10169, 0.18735, 0.41336, 1.0150, 2.6207", \
                        "0.060696, 0.073055, 0.10572, 0.19168, 0.41823, 1.0203, 2.6262", \
                        "0.071690, 0.083871, 0.11619, 0.20181, 0.42875, 1.0314, 2.6377", \
                        "0.094982, 0.10813, 0.14041, 0.22568, 0.45226, 1.0554, 2.6622", \
                        "0.13466, 0.15214, 0.19200, 0.28114, 0.50764, 1.1106, 2.7180", \
                        "0.20369, 0.22866, 0.28430, 0.39798, 0.63653, 1.2397, 2.8471", \
                        "0.34415, 0.37721, 0.45259, 0.60943, 0.91233, 1.5396, 3.1472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012333, 0.014552, 0.020152, 0.034250, 0.070796, 0.16759, 0.42557", \
                        "0.016728, 0.019041, 0.024425, 0.038443, 0.074975, 0.17176, 0.42973", \
                        "0.022388, 0.025822, 0.033365, 0.048431, 0.084826, 0.18155, 0.43949", \
                        "0.027008, 0.032201, 0.043677, 0.066432, 0.10799, 0.20437, 0.46218", \
                        "0.024983, 0.032842, 0.050337, 0.085217, 0.14841, 0.25786, 0.51479", \
                        "0.0014712, 0.013376, 0.039986, 0.093295, 0.19016, 0.35557, 0.63787", \
                        "-0.080959, -0.062832, -0.022225, 0.058994, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049059, 0.065680, 0.11001, 0.22806, 0.54307, 1.3844, 3.6308", \
                        "0.049058, 0.065611, 0.11000, 0.22815, 0.54307, 1.3844, 3.6308", \
                        "0.049242, 0.065751, 0.11002, 0.22817, 0.54323, 1.3844, 3.6309", \
                        "0.055474, 0.070134, 0.11145, 0.22824, 0.54322, 1.3845, 3.6307", \
                        "0.076455, 0.090772, 0.12809, 0.23424, 0.54331, 1.3844, 3.6309", \
                        "0.11618, 0.13339, 0.17557, 0.27667, 0.55661, 1.3845, 3.6307", \
                        "0.17925, 0.20150, 0.25634, 0.37890, 0.65156, 1.4084, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091272, 0.011750, 0.018532, 0.036248, 0.083592, 0.21033, 0.54899", \
                        "0.011062, 0.013067, 0.018954, 0.036184, 0.083591, 0.21035, 0.54894", \
                        "0.017149, 0.019568, 0.024982, 0.038963, 0.083589, 0.21034, 0.54892", \
                        "0.027478, 0.031151, 0.039196, 0.055049, 0.091224, 0.21040, 0.54902", \
                        "0.045361, 0.051009, 0.063253, 0.087100, 0.13016, 0.22673, 0.54901", \
                        "0.077546, 0.086265, 0.10499, 0.14104, 0.20561, 0.31563, 0.57933", \
                        "0.13804, 0.15216, 0.18124, 0.23581, 0.33211, 0.49791, 0.77571");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011697, 0.013373, 0.017775, 0.029270, 0.059637, 0.14041, 0.35562", \
                        "0.011504, 0.013158, 0.017543, 0.029077, 0.059525, 0.14037, 0.35560", \
                        "0.011380, 0.013001, 0.017346, 0.028860, 0.059335, 0.14027, 0.35556", \
                        "0.011300, 0.012914, 0.017218, 0.028656, 0.059099, 0.14009, 0.35545", \
                        "0.011263, 0.012868, 0.017145, 0.028533, 0.058904, 0.13986, 0.35534", \
                        "0.011809, 0.013323, 0.017468, 0.028702, 0.058912, 0.13972, 0.35518", \
                        "0.014468, 0.015760, 0.019521, 0.030244, 0.059862, 0.14017, 0.35530");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00042962, -0.0011443, -0.0053755, -0.016698, -0.046918, -0.12763, -0.34323", \
                        "0.00028435, -0.0012808, -0.0054923, -0.016786, -0.046999, -0.12771, -0.34328", \
                        "0.00010238, -0.0014430, -0.0056241, -0.016880, -0.047063, -0.12774, -0.34329", \
                        "-0.000038700, -0.0015829, -0.0057579, -0.016979, -0.047124, -0.12780, -0.34336", \
                        "0.00010287, -0.0014969, -0.0057344, -0.017011, -0.047156, -0.12782, -0.34337", \
                        "0.0011158, -0.00057334, -0.0050066, -0.016561, -0.046938, -0.12772, -0.34331", \
                        "0.0043389, 0.0025145, -0.0022225, -0.014372, -0.045559, -0.12699, -0.34294");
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
                    values ("0.056349, 0.068888, 0.10169, 0.18735, 0.41336, 1.0150, 2.6207", \
                        "0.060696, 0.073055, 0.10572, 0.19168, 0.41823, 1.0203, 2.6262", \
                        "0.071690, 0.083871, 0.11619, 0.20181, 0.42875, 1.0314, 2.6377", \
                        "0.094982, 0.10813, 0.14041, 0.22568, 0.45226, 1.0554, 2.6622", \
                        "0.13466, 0.15214, 0.19200, 0.28114, 0.50764, 1.1106, 2.7180", \
                        "0.20369, 0.22866, 0.28430, 0.39798, 0.63653, 1.2397, 2.8471", \
                        "0.34415, 0.37721, 0.45259, 0.60943, 0.91233, 1.5396, 3.1472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012333, 0.014552, 0.020152, 0.034250, 0.070796, 0.16759, 0.42557", \
                        "0.016728, 0.019041, 0.024425, 0.038443, 0.074975, 0.17176, 0.42973", \
                        "0.022388, 0.025822, 0.033365, 0.048431, 0.084826, 0.18155, 0.43949", \
                        "0.027008, 0.032201, 0.043677, 0.066432, 0.10799, 0.20437, 0.46218", \
                        "0.024983, 0.032842, 0.050337, 0.085217, 0.14841, 0.25786, 0.51479", \
                        "0.0014712, 0.013376, 0.039986, 0.093295, 0.19016, 0.35557, 0.63787", \
                        "-0.080959, -0.062832, -0.022225, 0.058994, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049059, 0.065680, 0.11001, 0.22806, 0.54307, 1.3844, 3.6308", \
                        "0.049058, 0.065611, 0.11000, 0.22815, 0.54307, 1.3844, 3.6308", \
                        "0.049242, 0.065751, 0.11002, 0.22817, 0.54323, 1.3844, 3.6309", \
                        "0.055474, 0.070134, 0.11145, 0.22824, 0.54322, 1.3845, 3.6307", \
                        "0.076455, 0.090772, 0.12809, 0.23424, 0.54331, 1.3844, 3.6309", \
                        "0.11618, 0.13339, 0.17557, 0.27667, 0.55661, 1.3845, 3.6307", \
                        "0.17925, 0.20150, 0.25634, 0.37890, 0.65156, 1.4084, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091272, 0.011750, 0.018532, 0.036248, 0.083592, 0.21033, 0.54899", \
                        "0.011062, 0.013067, 0.018954, 0.036184, 0.083591, 0.21035, 0.54894", \
                        "0.017149, 0.019568, 0.024982, 0.038963, 0.083589, 0.21034, 0.54892", \
                        "0.027478, 0.031151, 0.039196, 0.055049, 0.091224, 0.21040, 0.54902", \
                        "0.045361, 0.051009, 0.063253, 0.087100, 0.13016, 0.22673, 0.54901", \
                        "0.077546, 0.086265, 0.10499, 0.14104, 0.20561, 0.31563, 0.57933", \
                        "0.13804, 0.15216, 0.18124, 0.23581, 0.33211, 0.49791, 0.77571");
                }
            }
        }
    }
}
