/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ss_n40C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.0068420;
        leakage_power () {
            value : 0.0081467;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055866;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0080480;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055866;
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
            capacitance : 0.0018866;
            rise_capacitance : 0.0018817;
            fall_capacitance : 0.0018914;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018764;
            rise_capacitance : 0.0018768;
            fall_capacitance : 0.0018760;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.058273;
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
                    values ("0.10711, 0.12315, 0.16483, 0.27374, 0.56200, 1.3301, 3.3801", \
                        "0.11317, 0.12922, 0.17087, 0.27978, 0.56806, 1.3361, 3.3861", \
                        "0.12730, 0.14328, 0.18492, 0.29391, 0.58223, 1.3503, 3.4003", \
                        "0.16024, 0.17620, 0.21777, 0.32682, 0.61539, 1.3836, 3.4336", \
                        "0.22865, 0.24461, 0.28613, 0.39510, 0.68388, 1.4524, 3.5024", \
                        "0.34673, 0.36289, 0.40447, 0.51376, 0.80260, 1.5712, 3.6215", \
                        "0.54972, 0.56668, 0.60875, 0.71781, 1.0069, 1.7758, 3.8262");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25519, 0.26708, 0.29276, 0.34679, 0.46748, 0.77110, 1.5788", \
                        "0.26165, 0.27353, 0.29924, 0.35327, 0.47400, 0.77763, 1.5853", \
                        "0.27807, 0.28993, 0.31563, 0.36968, 0.49040, 0.79403, 1.6017", \
                        "0.31810, 0.32991, 0.35563, 0.40972, 0.53044, 0.83408, 1.6418", \
                        "0.40773, 0.41953, 0.44521, 0.49931, 0.62008, 0.92375, 1.7315", \
                        "0.60835, 0.62015, 0.64592, 0.70017, 0.82108, 1.1247, 1.9325", \
                        "1.0346, 1.0478, 1.0760, 1.1338, 1.2577, 1.5621, 2.3697");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050137, 0.070400, 0.12490, 0.27115, 0.66199, 1.7056, 4.4925", \
                        "0.050148, 0.070309, 0.12501, 0.27127, 0.66204, 1.7056, 4.4926", \
                        "0.050098, 0.070382, 0.12491, 0.27127, 0.66201, 1.7056, 4.4925", \
                        "0.050175, 0.070287, 0.12487, 0.27127, 0.66205, 1.7056, 4.4925", \
                        "0.050906, 0.070856, 0.12513, 0.27120, 0.66198, 1.7055, 4.4925", \
                        "0.053037, 0.072442, 0.12618, 0.27204, 0.66217, 1.7057, 4.4925", \
                        "0.059079, 0.077070, 0.12845, 0.27286, 0.66330, 1.7061, 4.4925");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043045, 0.051950, 0.073570, 0.12616, 0.26509, 0.65457, 1.7145", \
                        "0.043042, 0.051953, 0.073520, 0.12611, 0.26508, 0.65456, 1.7147", \
                        "0.043044, 0.051957, 0.073575, 0.12615, 0.26509, 0.65452, 1.7147", \
                        "0.043046, 0.051892, 0.073559, 0.12612, 0.26509, 0.65455, 1.7148", \
                        "0.043085, 0.051970, 0.073557, 0.12615, 0.26507, 0.65457, 1.7147", \
                        "0.043314, 0.052162, 0.073740, 0.12621, 0.26508, 0.65449, 1.7148", \
                        "0.050248, 0.059454, 0.081179, 0.13321, 0.26937, 0.65538, 1.7148");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0057464, 0.0068594, 0.0097837, 0.017466, 0.037866, 0.092244, 0.23694", \
                        "0.0057095, 0.0068225, 0.0097474, 0.017431, 0.037831, 0.092209, 0.23691", \
                        "0.0056568, 0.0067658, 0.0096873, 0.017376, 0.037782, 0.092161, 0.23686", \
                        "0.0055612, 0.0066640, 0.0095790, 0.017276, 0.037701, 0.092090, 0.23680", \
                        "0.0054322, 0.0065291, 0.0094376, 0.017137, 0.037578, 0.091986, 0.23673", \
                        "0.0053043, 0.0063966, 0.0092961, 0.016986, 0.037435, 0.091865, 0.23667", \
                        "0.0052022, 0.0062928, 0.0091844, 0.016869, 0.037303, 0.091750, 0.23669");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096040, 0.0085837, 0.0058013, -0.0017778, -0.022131, -0.076499, -0.22165", \
                        "0.0095555, 0.0085348, 0.0057523, -0.0018247, -0.022176, -0.076543, -0.22170", \
                        "0.0094909, 0.0084692, 0.0056867, -0.0018885, -0.022238, -0.076603, -0.22176", \
                        "0.0094290, 0.0084058, 0.0056223, -0.0019461, -0.022293, -0.076659, -0.22181", \
                        "0.0093819, 0.0083572, 0.0055717, -0.0019928, -0.022332, -0.076695, -0.22185", \
                        "0.0093239, 0.0082963, 0.0055117, -0.0020351, -0.022352, -0.076706, -0.22186", \
                        "0.0092606, 0.0082304, 0.0054391, -0.0020968, -0.022385, -0.076715, -0.22187");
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
                    values ("0.10711, 0.12315, 0.16483, 0.27374, 0.56200, 1.3301, 3.3801", \
                        "0.11317, 0.12922, 0.17087, 0.27978, 0.56806, 1.3361, 3.3861", \
                        "0.12730, 0.14328, 0.18492, 0.29391, 0.58223, 1.3503, 3.4003", \
                        "0.16024, 0.17620, 0.21777, 0.32682, 0.61539, 1.3836, 3.4336", \
                        "0.22865, 0.24461, 0.28613, 0.39510, 0.68388, 1.4524, 3.5024", \
                        "0.34673, 0.36289, 0.40447, 0.51376, 0.80260, 1.5712, 3.6215", \
                        "0.54972, 0.56668, 0.60875, 0.71781, 1.0069, 1.7758, 3.8262");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25519, 0.26708, 0.29276, 0.34679, 0.46748, 0.77110, 1.5788", \
                        "0.26165, 0.27353, 0.29924, 0.35327, 0.47400, 0.77763, 1.5853", \
                        "0.27807, 0.28993, 0.31563, 0.36968, 0.49040, 0.79403, 1.6017", \
                        "0.31810, 0.32991, 0.35563, 0.40972, 0.53044, 0.83408, 1.6418", \
                        "0.40773, 0.41953, 0.44521, 0.49931, 0.62008, 0.92375, 1.7315", \
                        "0.60835, 0.62015, 0.64592, 0.70017, 0.82108, 1.1247, 1.9325", \
                        "1.0346, 1.0478, 1.0760, 1.1338, 1.2577, 1.5621, 2.3697");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050137, 0.070400, 0.12490, 0.27115, 0.66199, 1.7056, 4.4925", \
                        "0.050148, 0.070309, 0.12501, 0.27127, 0.66204, 1.7056, 4.4926", \
                        "0.050098, 0.070382, 0.12491, 0.27127, 0.66201, 1.7056, 4.4925", \
                        "0.050175, 0.070287, 0.12487, 0.27127, 0.66205, 1.7056, 4.4925", \
                        "0.050906, 0.070856, 0.12513, 0.27120, 0.66198, 1.7055, 4.4925", \
                        "0.053037, 0.072442, 0.12618, 0.27204, 0.66217, 1.7057, 4.4925", \
                        "0.059079, 0.077070, 0.12845, 0.27286, 0.66330, 1.7061, 4.4925");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043045, 0.051950, 0.073570, 0.12616, 0.26509, 0.65457, 1.7145", \
                        "0.043042, 0.051953, 0.073520, 0.12611, 0.26508, 0.65456, 1.7147", \
                        "0.043044, 0.051957, 0.073575, 0.12615, 0.26509, 0.65452, 1.7147", \
                        "0.043046, 0.051892, 0.073559, 0.12612, 0.26509, 0.65455, 1.7148", \
                        "0.043085, 0.051970, 0.073557, 0.12615, 0.26507, 0.65457, 1.7147", \
                        "0.043314, 0.052162, 0.073740, 0.12621, 0.26508, 0.65449, 1.7148", \
                        "0.050248, 0.059454, 0.081179, 0.13321, 0.26937, 0.65538, 1.7148");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099463, 0.11540, 0.15686, 0.26529, 0.55305, 1.3207, 3.3703", \
                        "0.10562, 0.12161, 0.16309, 0.27158, 0.55935, 1.3269, 3.3765", \
                        "0.11974, 0.13569, 0.17713, 0.28576, 0.57368, 1.3413, 3.3908", \
                        "0.15245, 0.16827, 0.20962, 0.31851, 0.60674, 1.3745, 3.4241", \
                        "0.21672, 0.23261, 0.27404, 0.38281, 0.67131, 1.4394, 3.4891", \
                        "0.32708, 0.34319, 0.38466, 0.49378, 0.78242, 1.5507, 3.6006", \
                        "0.51697, 0.53415, 0.57622, 0.68493, 0.97376, 1.7425, 3.7924");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23047, 0.24235, 0.26812, 0.32227, 0.44312, 0.74689, 1.5547", \
                        "0.23534, 0.24719, 0.27300, 0.32717, 0.44804, 0.75183, 1.5595", \
                        "0.24932, 0.26118, 0.28698, 0.34117, 0.46203, 0.76582, 1.5735", \
                        "0.28594, 0.29780, 0.32356, 0.37778, 0.49869, 0.80243, 1.6101", \
                        "0.37451, 0.38630, 0.41204, 0.46625, 0.58718, 0.89098, 1.6988", \
                        "0.58195, 0.59374, 0.61949, 0.67380, 0.79483, 1.0986, 1.9064", \
                        "1.0115, 1.0256, 1.0546, 1.1124, 1.2369, 1.5418, 2.3492");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049573, 0.069717, 0.12432, 0.27061, 0.66141, 1.7051, 4.4920", \
                        "0.049554, 0.069670, 0.12433, 0.27064, 0.66132, 1.7051, 4.4921", \
                        "0.049557, 0.069706, 0.12434, 0.27063, 0.66145, 1.7051, 4.4920", \
                        "0.049569, 0.069707, 0.12435, 0.27067, 0.66144, 1.7050, 4.4921", \
                        "0.050674, 0.070575, 0.12464, 0.27063, 0.66147, 1.7051, 4.4920", \
                        "0.053372, 0.072565, 0.12589, 0.27165, 0.66185, 1.7050, 4.4921", \
                        "0.060929, 0.078324, 0.12878, 0.27254, 0.66309, 1.7057, 4.4921");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043040, 0.051880, 0.073516, 0.12609, 0.26507, 0.65456, 1.7145", \
                        "0.043042, 0.051891, 0.073508, 0.12602, 0.26505, 0.65455, 1.7148", \
                        "0.043040, 0.051857, 0.073496, 0.12605, 0.26503, 0.65452, 1.7148", \
                        "0.043034, 0.051926, 0.073499, 0.12601, 0.26501, 0.65454, 1.7148", \
                        "0.043053, 0.051954, 0.073590, 0.12610, 0.26502, 0.65457, 1.7146", \
                        "0.043587, 0.052492, 0.073895, 0.12627, 0.26509, 0.65457, 1.7148", \
                        "0.056514, 0.064714, 0.084694, 0.13467, 0.27097, 0.65607, 1.7148");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0049100, 0.0060280, 0.0089523, 0.016620, 0.036999, 0.091353, 0.23602", \
                        "0.0049032, 0.0060212, 0.0089485, 0.016621, 0.037000, 0.091351, 0.23602", \
                        "0.0048513, 0.0059637, 0.0088894, 0.016576, 0.036965, 0.091316, 0.23599", \
                        "0.0047128, 0.0058188, 0.0087404, 0.016440, 0.036855, 0.091218, 0.23590", \
                        "0.0045256, 0.0056249, 0.0085333, 0.016236, 0.036672, 0.091063, 0.23577", \
                        "0.0043555, 0.0054498, 0.0083502, 0.016042, 0.036486, 0.090898, 0.23568", \
                        "0.0042361, 0.0053259, 0.0082170, 0.015900, 0.036332, 0.090769, 0.23569");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0085876, 0.0075690, 0.0047939, -0.0027618, -0.023082, -0.077427, -0.22257", \
                        "0.0085278, 0.0075095, 0.0047357, -0.0028179, -0.023138, -0.077484, -0.22263", \
                        "0.0084483, 0.0074297, 0.0046570, -0.0028919, -0.023213, -0.077559, -0.22270", \
                        "0.0083727, 0.0073526, 0.0045788, -0.0029659, -0.023283, -0.077629, -0.22277", \
                        "0.0083074, 0.0072828, 0.0045022, -0.0030384, -0.023344, -0.077682, -0.22282", \
                        "0.0082258, 0.0071943, 0.0044075, -0.0031274, -0.023411, -0.077731, -0.22287", \
                        "0.0081538, 0.0071156, 0.0043203, -0.0032169, -0.023483, -0.077782, -0.22290");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099463, 0.11540, 0.15686, 0.26529, 0.55305, 1.3207, 3.3703", \
                        "0.10562, 0.12161, 0.16309, 0.27158, 0.55935, 1.3269, 3.3765", \
                        "0.11974, 0.13569, 0.17713, 0.28576, 0.57368, 1.3413, 3.3908", \
                        "0.15245, 0.16827, 0.20962, 0.31851, 0.60674, 1.3745, 3.4241", \
                        "0.21672, 0.23261, 0.27404, 0.38281, 0.67131, 1.4394, 3.4891", \
                        "0.32708, 0.34319, 0.38466, 0.49378, 0.78242, 1.5507, 3.6006", \
                        "0.51697, 0.53415, 0.57622, 0.68493, 0.97376, 1.7425, 3.7924");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23047, 0.24235, 0.26812, 0.32227, 0.44312, 0.74689, 1.5547", \
                        "0.23534, 0.24719, 0.27300, 0.32717, 0.44804, 0.75183, 1.5595", \
                        "0.24932, 0.26118, 0.28698, 0.34117, 0.46203, 0.76582, 1.5735", \
                        "0.28594, 0.29780, 0.32356, 0.37778, 0.49869, 0.80243, 1.6101", \
                        "0.37451, 0.38630, 0.41204, 0.46625, 0.58718, 0.89098, 1.6988", \
                        "0.58195, 0.59374, 0.61949, 0.67380, 0.79483, 1.0986, 1.9064", \
                        "1.0115, 1.0256, 1.0546, 1.1124, 1.2369, 1.5418, 2.3492");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049573, 0.069717, 0.12432, 0.27061, 0.66141, 1.7051, 4.4920", \
                        "0.049554, 0.069670, 0.12433, 0.27064, 0.66132, 1.7051, 4.4921", \
                        "0.049557, 0.069706, 0.12434, 0.27063, 0.66145, 1.7051, 4.4920", \
                        "0.049569, 0.069707, 0.12435, 0.27067, 0.66144, 1.7050, 4.4921", \
                        "0.050674, 0.070575, 0.12464, 0.27063, 0.66147, 1.7051, 4.4920", \
                        "0.053372, 0.072565, 0.12589, 0.27165, 0.66185, 1.7050, 4.4921", \
                        "0.060929, 0.078324, 0.12878, 0.27254, 0.66309, 1.7057, 4.4921");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043040, 0.051880, 0.073516, 0.12609, 0.26507, 0.65456, 1.7145", \
                        "0.043042, 0.051891, 0.073508, 0.12602, 0.26505, 0.65455, 1.7148", \
                        "0.043040, 0.051857, 0.073496, 0.12605, 0.26503, 0.65452, 1.7148", \
                        "0.043034, 0.051926, 0.073499, 0.12601, 0.26501, 0.65454, 1.7148", \
                        "0.043053, 0.051954, 0.073590, 0.12610, 0.26502, 0.65457, 1.7146", \
                        "0.043587, 0.052492, 0.073895, 0.12627, 0.26509, 0.65457, 1.7148", \
                        "0.056514, 0.064714, 0.084694, 0.13467, 0.27097, 0.65607, 1.7148");
                }
            }
        }
    }
}
