/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v40") {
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.023018;
        leakage_power () {
            value : 0.022224;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022223;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.023241;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.024386;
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
            capacitance : 0.0045803;
            rise_capacitance : 0.0045838;
            fall_capacitance : 0.0045769;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021708;
            rise_capacitance : 0.0021676;
            fall_capacitance : 0.0021741;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057898;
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
                    values ("0.092591, 0.10921, 0.15165, 0.26082, 0.54670, 1.3063, 3.3328", \
                        "0.098816, 0.11541, 0.15770, 0.26691, 0.55290, 1.3125, 3.3391", \
                        "0.11350, 0.12986, 0.17191, 0.28112, 0.56744, 1.3274, 3.3541", \
                        "0.14714, 0.16336, 0.20508, 0.31417, 0.60098, 1.3616, 3.3886", \
                        "0.21644, 0.23246, 0.27379, 0.38244, 0.66924, 1.4305, 3.4582", \
                        "0.35810, 0.37410, 0.41500, 0.52293, 0.80913, 1.5706, 3.5990", \
                        "0.65976, 0.67658, 0.71712, 0.82372, 1.1087, 1.8695, 3.8983");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30546, 0.31307, 0.32915, 0.36053, 0.42303, 0.56479, 0.93051", \
                        "0.30871, 0.31632, 0.33241, 0.36376, 0.42631, 0.56805, 0.93372", \
                        "0.32163, 0.32920, 0.34524, 0.37660, 0.43913, 0.58090, 0.94660", \
                        "0.35809, 0.36564, 0.38166, 0.41298, 0.47552, 0.61729, 0.98302", \
                        "0.44770, 0.45526, 0.47125, 0.50256, 0.56507, 0.70682, 1.0725", \
                        "0.64260, 0.65011, 0.66612, 0.69741, 0.75990, 0.90160, 1.2672", \
                        "1.0033, 1.0108, 1.0268, 1.0582, 1.1209, 1.2629, 1.6284");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065170, 0.085465, 0.13981, 0.28576, 0.67627, 1.7201, 4.5073", \
                        "0.065173, 0.085483, 0.13987, 0.28582, 0.67626, 1.7201, 4.5071", \
                        "0.065167, 0.085458, 0.13975, 0.28568, 0.67640, 1.7201, 4.5071", \
                        "0.065233, 0.085514, 0.13988, 0.28586, 0.67629, 1.7201, 4.5072", \
                        "0.066661, 0.086448, 0.14028, 0.28591, 0.67645, 1.7201, 4.5073", \
                        "0.072270, 0.089993, 0.14159, 0.28642, 0.67659, 1.7202, 4.5072", \
                        "0.084361, 0.098850, 0.14496, 0.28669, 0.67708, 1.7204, 4.5071");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032946, 0.037558, 0.048253, 0.073321, 0.13515, 0.30529, 0.78123", \
                        "0.032933, 0.037578, 0.048320, 0.073301, 0.13520, 0.30526, 0.78115", \
                        "0.032955, 0.037608, 0.048282, 0.073362, 0.13521, 0.30526, 0.78120", \
                        "0.032959, 0.037557, 0.048344, 0.073331, 0.13520, 0.30525, 0.78124", \
                        "0.032954, 0.037604, 0.048304, 0.073329, 0.13519, 0.30522, 0.78120", \
                        "0.032979, 0.037609, 0.048314, 0.073378, 0.13517, 0.30524, 0.78112", \
                        "0.033111, 0.037770, 0.048517, 0.073605, 0.13550, 0.30569, 0.78126");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027233, 0.028708, 0.032528, 0.042402, 0.068321, 0.13714, 0.31910", \
                        "0.027212, 0.028677, 0.032497, 0.042367, 0.068293, 0.13711, 0.31909", \
                        "0.027382, 0.028837, 0.032614, 0.042500, 0.068472, 0.13730, 0.31928", \
                        "0.028452, 0.029889, 0.033644, 0.043505, 0.069520, 0.13843, 0.32048", \
                        "0.031891, 0.033289, 0.037002, 0.046825, 0.072845, 0.14183, 0.32400", \
                        "0.040164, 0.041505, 0.045144, 0.054880, 0.080850, 0.14988, 0.33226", \
                        "0.058684, 0.059981, 0.063533, 0.073161, 0.098997, 0.16799, 0.35071");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040603, 0.039376, 0.036053, 0.026763, 0.0012172, -0.067491, -0.25114", \
                        "0.039827, 0.038598, 0.035274, 0.025975, 0.00042813, -0.068315, -0.25191", \
                        "0.039040, 0.037818, 0.034477, 0.025166, -0.00038300, -0.069094, -0.25277", \
                        "0.038438, 0.037220, 0.033875, 0.024564, -0.00099791, -0.069693, -0.25334", \
                        "0.038067, 0.036838, 0.033475, 0.024153, -0.0013973, -0.070108, -0.25378", \
                        "0.039262, 0.038030, 0.034670, 0.025337, -0.00020710, -0.068910, -0.25259", \
                        "0.042281, 0.041043, 0.037682, 0.028348, 0.0028099, -0.065882, -0.24955");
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
                    values ("0.092591, 0.10921, 0.15165, 0.26082, 0.54670, 1.3063, 3.3328", \
                        "0.098816, 0.11541, 0.15770, 0.26691, 0.55290, 1.3125, 3.3391", \
                        "0.11350, 0.12986, 0.17191, 0.28112, 0.56744, 1.3274, 3.3541", \
                        "0.14714, 0.16336, 0.20508, 0.31417, 0.60098, 1.3616, 3.3886", \
                        "0.21644, 0.23246, 0.27379, 0.38244, 0.66924, 1.4305, 3.4582", \
                        "0.35810, 0.37410, 0.41500, 0.52293, 0.80913, 1.5706, 3.5990", \
                        "0.65976, 0.67658, 0.71712, 0.82372, 1.1087, 1.8695, 3.8983");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30546, 0.31307, 0.32915, 0.36053, 0.42303, 0.56479, 0.93051", \
                        "0.30871, 0.31632, 0.33241, 0.36376, 0.42631, 0.56805, 0.93372", \
                        "0.32163, 0.32920, 0.34524, 0.37660, 0.43913, 0.58090, 0.94660", \
                        "0.35809, 0.36564, 0.38166, 0.41298, 0.47552, 0.61729, 0.98302", \
                        "0.44770, 0.45526, 0.47125, 0.50256, 0.56507, 0.70682, 1.0725", \
                        "0.64260, 0.65011, 0.66612, 0.69741, 0.75990, 0.90160, 1.2672", \
                        "1.0033, 1.0108, 1.0268, 1.0582, 1.1209, 1.2629, 1.6284");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065170, 0.085465, 0.13981, 0.28576, 0.67627, 1.7201, 4.5073", \
                        "0.065173, 0.085483, 0.13987, 0.28582, 0.67626, 1.7201, 4.5071", \
                        "0.065167, 0.085458, 0.13975, 0.28568, 0.67640, 1.7201, 4.5071", \
                        "0.065233, 0.085514, 0.13988, 0.28586, 0.67629, 1.7201, 4.5072", \
                        "0.066661, 0.086448, 0.14028, 0.28591, 0.67645, 1.7201, 4.5073", \
                        "0.072270, 0.089993, 0.14159, 0.28642, 0.67659, 1.7202, 4.5072", \
                        "0.084361, 0.098850, 0.14496, 0.28669, 0.67708, 1.7204, 4.5071");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032946, 0.037558, 0.048253, 0.073321, 0.13515, 0.30529, 0.78123", \
                        "0.032933, 0.037578, 0.048320, 0.073301, 0.13520, 0.30526, 0.78115", \
                        "0.032955, 0.037608, 0.048282, 0.073362, 0.13521, 0.30526, 0.78120", \
                        "0.032959, 0.037557, 0.048344, 0.073331, 0.13520, 0.30525, 0.78124", \
                        "0.032954, 0.037604, 0.048304, 0.073329, 0.13519, 0.30522, 0.78120", \
                        "0.032979, 0.037609, 0.048314, 0.073378, 0.13517, 0.30524, 0.78112", \
                        "0.033111, 0.037770, 0.048517, 0.073605, 0.13550, 0.30569, 0.78126");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074446, 0.090154, 0.13130, 0.23886, 0.52373, 1.2828, 3.3091", \
                        "0.078739, 0.094507, 0.13575, 0.24393, 0.52937, 1.2888, 3.3153", \
                        "0.090953, 0.10643, 0.14743, 0.25564, 0.54177, 1.3018, 3.3286", \
                        "0.11779, 0.13319, 0.17384, 0.28162, 0.56785, 1.3286, 3.3560", \
                        "0.16817, 0.18754, 0.23324, 0.34126, 0.62711, 1.3882, 3.4163", \
                        "0.25227, 0.28079, 0.34363, 0.47469, 0.76497, 1.5260, 3.5547", \
                        "0.39406, 0.43771, 0.53320, 0.71994, 1.0747, 1.8456, 3.8747");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017293, 0.020405, 0.028252, 0.048138, 0.099885, 0.23701, 0.60247", \
                        "0.022297, 0.025312, 0.033087, 0.052963, 0.10472, 0.24185, 0.60733", \
                        "0.032392, 0.036212, 0.044669, 0.064352, 0.11608, 0.25317, 0.61866", \
                        "0.045481, 0.051449, 0.064549, 0.090356, 0.14259, 0.27957, 0.64496", \
                        "0.059129, 0.068455, 0.089182, 0.12974, 0.20197, 0.34083, 0.70583", \
                        "0.064232, 0.078967, 0.11187, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034358, 0.057681, 0.10987, 0.21285, 0.39411, 0.69248, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063231, 0.083911, 0.13894, 0.28548, 0.67638, 1.7201, 4.5072", \
                        "0.063251, 0.083892, 0.13896, 0.28545, 0.67637, 1.7201, 4.5072", \
                        "0.063271, 0.083915, 0.13892, 0.28551, 0.67637, 1.7201, 4.5071", \
                        "0.065873, 0.085302, 0.13900, 0.28555, 0.67634, 1.7201, 4.5073", \
                        "0.084742, 0.10247, 0.14965, 0.28721, 0.67633, 1.7201, 4.5071", \
                        "0.12770, 0.14821, 0.19751, 0.31956, 0.68161, 1.7201, 4.5073", \
                        "0.21026, 0.23622, 0.29742, 0.43406, 0.75811, 1.7282, 4.5072");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013515, 0.017138, 0.026632, 0.051756, 0.11903, 0.29905, 0.77980", \
                        "0.013777, 0.017143, 0.026471, 0.051737, 0.11903, 0.29910, 0.77985", \
                        "0.019301, 0.021993, 0.029299, 0.052145, 0.11904, 0.29905, 0.77985", \
                        "0.030910, 0.035018, 0.043978, 0.062780, 0.12092, 0.29908, 0.77983", \
                        "0.051779, 0.058023, 0.071597, 0.098129, 0.14822, 0.30292, 0.77985", \
                        "0.088651, 0.099124, 0.12042, 0.16088, 0.23166, 0.36241, 0.78505", \
                        "0.15552, 0.17195, 0.20685, 0.27041, 0.37887, 0.56093, 0.90616");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010314, 0.011734, 0.015457, 0.025202, 0.051044, 0.11980, 0.30177", \
                        "0.010141, 0.011549, 0.015290, 0.025114, 0.050980, 0.11978, 0.30176", \
                        "0.0099920, 0.011392, 0.015099, 0.024925, 0.050881, 0.11972, 0.30176", \
                        "0.0099035, 0.011292, 0.014960, 0.024721, 0.050698, 0.11963, 0.30172", \
                        "0.0098389, 0.011212, 0.014870, 0.024598, 0.050511, 0.11946, 0.30171", \
                        "0.0098561, 0.011216, 0.014848, 0.024528, 0.050387, 0.11929, 0.30171", \
                        "0.010490, 0.011769, 0.015269, 0.024795, 0.050483, 0.11926, 0.30185");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00062161, -0.00072111, -0.0043243, -0.013966, -0.039723, -0.10848, -0.29216", \
                        "0.00051117, -0.00082045, -0.0044198, -0.014048, -0.039792, -0.10859, -0.29224", \
                        "0.00036633, -0.00096006, -0.0045319, -0.014126, -0.039837, -0.10861, -0.29233", \
                        "0.00020032, -0.0011158, -0.0046583, -0.014217, -0.039908, -0.10863, -0.29230", \
                        "0.00013265, -0.0011998, -0.0047624, -0.014315, -0.039968, -0.10868, -0.29232", \
                        "0.00040603, -0.00096984, -0.0046142, -0.014268, -0.039972, -0.10868, -0.29232", \
                        "0.0015671, 0.00012141, -0.0036769, -0.013597, -0.039603, -0.10851, -0.29224");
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
                    values ("0.074446, 0.090154, 0.13130, 0.23886, 0.52373, 1.2828, 3.3091", \
                        "0.078739, 0.094507, 0.13575, 0.24393, 0.52937, 1.2888, 3.3153", \
                        "0.090953, 0.10643, 0.14743, 0.25564, 0.54177, 1.3018, 3.3286", \
                        "0.11779, 0.13319, 0.17384, 0.28162, 0.56785, 1.3286, 3.3560", \
                        "0.16817, 0.18754, 0.23324, 0.34126, 0.62711, 1.3882, 3.4163", \
                        "0.25227, 0.28079, 0.34363, 0.47469, 0.76497, 1.5260, 3.5547", \
                        "0.39406, 0.43771, 0.53320, 0.71994, 1.0747, 1.8456, 3.8747");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017293, 0.020405, 0.028252, 0.048138, 0.099885, 0.23701, 0.60247", \
                        "0.022297, 0.025312, 0.033087, 0.052963, 0.10472, 0.24185, 0.60733", \
                        "0.032392, 0.036212, 0.044669, 0.064352, 0.11608, 0.25317, 0.61866", \
                        "0.045481, 0.051449, 0.064549, 0.090356, 0.14259, 0.27957, 0.64496", \
                        "0.059129, 0.068455, 0.089182, 0.12974, 0.20197, 0.34083, 0.70583", \
                        "0.064232, 0.078967, 0.11187, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034358, 0.057681, 0.10987, 0.21285, 0.39411, 0.69248, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063231, 0.083911, 0.13894, 0.28548, 0.67638, 1.7201, 4.5072", \
                        "0.063251, 0.083892, 0.13896, 0.28545, 0.67637, 1.7201, 4.5072", \
                        "0.063271, 0.083915, 0.13892, 0.28551, 0.67637, 1.7201, 4.5071", \
                        "0.065873, 0.085302, 0.13900, 0.28555, 0.67634, 1.7201, 4.5073", \
                        "0.084742, 0.10247, 0.14965, 0.28721, 0.67633, 1.7201, 4.5071", \
                        "0.12770, 0.14821, 0.19751, 0.31956, 0.68161, 1.7201, 4.5073", \
                        "0.21026, 0.23622, 0.29742, 0.43406, 0.75811, 1.7282, 4.5072");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013515, 0.017138, 0.026632, 0.051756, 0.11903, 0.29905, 0.77980", \
                        "0.013777, 0.017143, 0.026471, 0.051737, 0.11903, 0.29910, 0.77985", \
                        "0.019301, 0.021993, 0.029299, 0.052145, 0.11904, 0.29905, 0.77985", \
                        "0.030910, 0.035018, 0.043978, 0.062780, 0.12092, 0.29908, 0.77983", \
                        "0.051779, 0.058023, 0.071597, 0.098129, 0.14822, 0.30292, 0.77985", \
                        "0.088651, 0.099124, 0.12042, 0.16088, 0.23166, 0.36241, 0.78505", \
                        "0.15552, 0.17195, 0.20685, 0.27041, 0.37887, 0.56093, 0.90616");
                }
            }
        }
    }
}
