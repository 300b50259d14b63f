/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ss_027C_1v60") {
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
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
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
        cell_leakage_power : 0.0069768;
        leakage_power () {
            value : 0.0081507;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055902;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0085760;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055902;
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
            capacitance : 0.0018987;
            rise_capacitance : 0.0018941;
            fall_capacitance : 0.0019033;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0017785;
            rise_capacitance : 0.0017787;
            fall_capacitance : 0.0017783;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.075052;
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
                    values ("0.10675, 0.11996, 0.15339, 0.23954, 0.46666, 1.0711, 2.6839", \
                        "0.11242, 0.12565, 0.15910, 0.24531, 0.47238, 1.0768, 2.6896", \
                        "0.12588, 0.13906, 0.17249, 0.25872, 0.48589, 1.0903, 2.7031", \
                        "0.15744, 0.17050, 0.20379, 0.29013, 0.51745, 1.1220, 2.7348", \
                        "0.22432, 0.23755, 0.27087, 0.35715, 0.58473, 1.1895, 2.8024", \
                        "0.33498, 0.34891, 0.38279, 0.46941, 0.69732, 1.3022, 2.9153", \
                        "0.51038, 0.52640, 0.56228, 0.64917, 0.87715, 1.4827, 3.0958");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23380, 0.24696, 0.27507, 0.33359, 0.46492, 0.79801, 1.6846", \
                        "0.23938, 0.25253, 0.28065, 0.33920, 0.47054, 0.80360, 1.6902", \
                        "0.25394, 0.26702, 0.29513, 0.35369, 0.48502, 0.81810, 1.7047", \
                        "0.28890, 0.30196, 0.33001, 0.38857, 0.51992, 0.85295, 1.7396", \
                        "0.36626, 0.37927, 0.40729, 0.46584, 0.59727, 0.93036, 1.8170", \
                        "0.53639, 0.54987, 0.57846, 0.63758, 0.76929, 1.1025, 1.9892", \
                        "0.86683, 0.88240, 0.91496, 0.97972, 1.1167, 1.4518, 2.3382");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038703, 0.054549, 0.097599, 0.21397, 0.52587, 1.3583, 3.5816", \
                        "0.038694, 0.054553, 0.097618, 0.21410, 0.52589, 1.3583, 3.5817", \
                        "0.038789, 0.054552, 0.097616, 0.21403, 0.52587, 1.3583, 3.5817", \
                        "0.038685, 0.054561, 0.097597, 0.21412, 0.52574, 1.3583, 3.5815", \
                        "0.040126, 0.055539, 0.097979, 0.21397, 0.52588, 1.3584, 3.5817", \
                        "0.044386, 0.059001, 0.10017, 0.21545, 0.52644, 1.3583, 3.5816", \
                        "0.055734, 0.068721, 0.10617, 0.21741, 0.52805, 1.3596, 3.5817");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042301, 0.052077, 0.075637, 0.13340, 0.28796, 0.71965, 1.8894", \
                        "0.042252, 0.052081, 0.075642, 0.13342, 0.28798, 0.71967, 1.8893", \
                        "0.042238, 0.052097, 0.075646, 0.13338, 0.28798, 0.71968, 1.8893", \
                        "0.042295, 0.052098, 0.075662, 0.13343, 0.28798, 0.71958, 1.8892", \
                        "0.042307, 0.052148, 0.075707, 0.13349, 0.28801, 0.71962, 1.8894", \
                        "0.044843, 0.054562, 0.077690, 0.13452, 0.28831, 0.71972, 1.8894", \
                        "0.054810, 0.065040, 0.089230, 0.14617, 0.29644, 0.72204, 1.8892");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0064532, 0.0075994, 0.010545, 0.018253, 0.038672, 0.093073, 0.23817", \
                        "0.0063987, 0.0075277, 0.010483, 0.018216, 0.038622, 0.093018, 0.23811", \
                        "0.0063234, 0.0074589, 0.010406, 0.018137, 0.038551, 0.092945, 0.23804", \
                        "0.0061835, 0.0073057, 0.010246, 0.017981, 0.038424, 0.092831, 0.23794", \
                        "0.0059896, 0.0071028, 0.010035, 0.017765, 0.038233, 0.092666, 0.23778", \
                        "0.0058093, 0.0069183, 0.0098386, 0.017559, 0.038035, 0.092494, 0.23765", \
                        "0.0056959, 0.0067971, 0.0097069, 0.017413, 0.037877, 0.092361, 0.23756");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010217, 0.0092275, 0.0065166, -0.00096516, -0.021230, -0.075569, -0.22071", \
                        "0.010143, 0.0091569, 0.0064437, -0.0010294, -0.021304, -0.075631, -0.22073", \
                        "0.010038, 0.0090565, 0.0063383, -0.0011341, -0.021418, -0.075759, -0.22088", \
                        "0.0099380, 0.0089477, 0.0062329, -0.0012408, -0.021512, -0.075838, -0.22098", \
                        "0.0098558, 0.0088591, 0.0061398, -0.0013395, -0.021600, -0.075919, -0.22105", \
                        "0.0097610, 0.0087547, 0.0060168, -0.0014527, -0.021686, -0.075985, -0.22112", \
                        "0.0096674, 0.0086480, 0.0058904, -0.0015871, -0.021791, -0.076054, -0.22116");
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
                    values ("0.10675, 0.11996, 0.15339, 0.23954, 0.46666, 1.0711, 2.6839", \
                        "0.11242, 0.12565, 0.15910, 0.24531, 0.47238, 1.0768, 2.6896", \
                        "0.12588, 0.13906, 0.17249, 0.25872, 0.48589, 1.0903, 2.7031", \
                        "0.15744, 0.17050, 0.20379, 0.29013, 0.51745, 1.1220, 2.7348", \
                        "0.22432, 0.23755, 0.27087, 0.35715, 0.58473, 1.1895, 2.8024", \
                        "0.33498, 0.34891, 0.38279, 0.46941, 0.69732, 1.3022, 2.9153", \
                        "0.51038, 0.52640, 0.56228, 0.64917, 0.87715, 1.4827, 3.0958");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23380, 0.24696, 0.27507, 0.33359, 0.46492, 0.79801, 1.6846", \
                        "0.23938, 0.25253, 0.28065, 0.33920, 0.47054, 0.80360, 1.6902", \
                        "0.25394, 0.26702, 0.29513, 0.35369, 0.48502, 0.81810, 1.7047", \
                        "0.28890, 0.30196, 0.33001, 0.38857, 0.51992, 0.85295, 1.7396", \
                        "0.36626, 0.37927, 0.40729, 0.46584, 0.59727, 0.93036, 1.8170", \
                        "0.53639, 0.54987, 0.57846, 0.63758, 0.76929, 1.1025, 1.9892", \
                        "0.86683, 0.88240, 0.91496, 0.97972, 1.1167, 1.4518, 2.3382");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038703, 0.054549, 0.097599, 0.21397, 0.52587, 1.3583, 3.5816", \
                        "0.038694, 0.054553, 0.097618, 0.21410, 0.52589, 1.3583, 3.5817", \
                        "0.038789, 0.054552, 0.097616, 0.21403, 0.52587, 1.3583, 3.5817", \
                        "0.038685, 0.054561, 0.097597, 0.21412, 0.52574, 1.3583, 3.5815", \
                        "0.040126, 0.055539, 0.097979, 0.21397, 0.52588, 1.3584, 3.5817", \
                        "0.044386, 0.059001, 0.10017, 0.21545, 0.52644, 1.3583, 3.5816", \
                        "0.055734, 0.068721, 0.10617, 0.21741, 0.52805, 1.3596, 3.5817");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042301, 0.052077, 0.075637, 0.13340, 0.28796, 0.71965, 1.8894", \
                        "0.042252, 0.052081, 0.075642, 0.13342, 0.28798, 0.71967, 1.8893", \
                        "0.042238, 0.052097, 0.075646, 0.13338, 0.28798, 0.71968, 1.8893", \
                        "0.042295, 0.052098, 0.075662, 0.13343, 0.28798, 0.71958, 1.8892", \
                        "0.042307, 0.052148, 0.075707, 0.13349, 0.28801, 0.71962, 1.8894", \
                        "0.044843, 0.054562, 0.077690, 0.13452, 0.28831, 0.71972, 1.8894", \
                        "0.054810, 0.065040, 0.089230, 0.14617, 0.29644, 0.72204, 1.8892");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095995, 0.10914, 0.14232, 0.22800, 0.45453, 1.0584, 2.6708", \
                        "0.10190, 0.11504, 0.14826, 0.23397, 0.46050, 1.0644, 2.6768", \
                        "0.11537, 0.12844, 0.16162, 0.24751, 0.47413, 1.0780, 2.6903", \
                        "0.14653, 0.15952, 0.19261, 0.27860, 0.50561, 1.1097, 2.7220", \
                        "0.20834, 0.22159, 0.25486, 0.34091, 0.56812, 1.1725, 2.7850", \
                        "0.30887, 0.32296, 0.35686, 0.44324, 0.67083, 1.2753, 2.8879", \
                        "0.46620, 0.48299, 0.51959, 0.60638, 0.83384, 1.4390, 3.0516");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20719, 0.22028, 0.24836, 0.30685, 0.43821, 0.77133, 1.6579", \
                        "0.21162, 0.22471, 0.25279, 0.31130, 0.44266, 0.77577, 1.6623", \
                        "0.22415, 0.23723, 0.26532, 0.32383, 0.45519, 0.78827, 1.6749", \
                        "0.25690, 0.27000, 0.29803, 0.35653, 0.48789, 0.82099, 1.7076", \
                        "0.33656, 0.34953, 0.37746, 0.43597, 0.56746, 0.90067, 1.7874", \
                        "0.51706, 0.53058, 0.55941, 0.61871, 0.75063, 1.0839, 1.9706", \
                        "0.84620, 0.86304, 0.89639, 0.96071, 1.0972, 1.4335, 2.3196");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037953, 0.053815, 0.096889, 0.21342, 0.52515, 1.3578, 3.5811", \
                        "0.038085, 0.053844, 0.096825, 0.21327, 0.52522, 1.3577, 3.5810", \
                        "0.038069, 0.053859, 0.096871, 0.21345, 0.52522, 1.3578, 3.5811", \
                        "0.038172, 0.053882, 0.096908, 0.21329, 0.52524, 1.3578, 3.5810", \
                        "0.040176, 0.055528, 0.097671, 0.21343, 0.52526, 1.3577, 3.5812", \
                        "0.045537, 0.059820, 0.10028, 0.21504, 0.52583, 1.3579, 3.5812", \
                        "0.059859, 0.071910, 0.10809, 0.21749, 0.52749, 1.3589, 3.5814");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042298, 0.052122, 0.075667, 0.13341, 0.28799, 0.71965, 1.8894", \
                        "0.042220, 0.052112, 0.075627, 0.13337, 0.28802, 0.71967, 1.8894", \
                        "0.042302, 0.052121, 0.075653, 0.13342, 0.28801, 0.71967, 1.8894", \
                        "0.042256, 0.052111, 0.075695, 0.13348, 0.28800, 0.71965, 1.8891", \
                        "0.042370, 0.052224, 0.075848, 0.13356, 0.28800, 0.71960, 1.8893", \
                        "0.046377, 0.055938, 0.078773, 0.13528, 0.28854, 0.71970, 1.8891", \
                        "0.063582, 0.072928, 0.093731, 0.14736, 0.29751, 0.72347, 1.8894");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0055036, 0.0066565, 0.0096130, 0.017307, 0.037694, 0.092071, 0.23713", \
                        "0.0054944, 0.0066410, 0.0095992, 0.017302, 0.037692, 0.092082, 0.23718", \
                        "0.0054192, 0.0065553, 0.0095118, 0.017244, 0.037634, 0.091990, 0.23705", \
                        "0.0052249, 0.0063522, 0.0092972, 0.017035, 0.037465, 0.091841, 0.23691", \
                        "0.0049799, 0.0060969, 0.0090343, 0.016767, 0.037226, 0.091641, 0.23672", \
                        "0.0047864, 0.0058957, 0.0088156, 0.016540, 0.037007, 0.091450, 0.23657", \
                        "0.0046788, 0.0057778, 0.0086895, 0.016397, 0.036858, 0.091326, 0.23650");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0088247, 0.0078288, 0.0051131, -0.0023673, -0.022647, -0.076962, -0.22209", \
                        "0.0087493, 0.0077609, 0.0050494, -0.0024380, -0.022705, -0.077042, -0.22217", \
                        "0.0086555, 0.0076633, 0.0049490, -0.0025305, -0.022803, -0.077130, -0.22222", \
                        "0.0085572, 0.0075643, 0.0048393, -0.0026365, -0.022903, -0.077225, -0.22236", \
                        "0.0084618, 0.0074580, 0.0047192, -0.0027631, -0.023007, -0.077306, -0.22242", \
                        "0.0083512, 0.0073390, 0.0045848, -0.0028973, -0.023117, -0.077387, -0.22249", \
                        "0.0082816, 0.0072565, 0.0044857, -0.0030091, -0.023214, -0.077453, -0.22253");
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
                    values ("0.095995, 0.10914, 0.14232, 0.22800, 0.45453, 1.0584, 2.6708", \
                        "0.10190, 0.11504, 0.14826, 0.23397, 0.46050, 1.0644, 2.6768", \
                        "0.11537, 0.12844, 0.16162, 0.24751, 0.47413, 1.0780, 2.6903", \
                        "0.14653, 0.15952, 0.19261, 0.27860, 0.50561, 1.1097, 2.7220", \
                        "0.20834, 0.22159, 0.25486, 0.34091, 0.56812, 1.1725, 2.7850", \
                        "0.30887, 0.32296, 0.35686, 0.44324, 0.67083, 1.2753, 2.8879", \
                        "0.46620, 0.48299, 0.51959, 0.60638, 0.83384, 1.4390, 3.0516");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20719, 0.22028, 0.24836, 0.30685, 0.43821, 0.77133, 1.6579", \
                        "0.21162, 0.22471, 0.25279, 0.31130, 0.44266, 0.77577, 1.6623", \
                        "0.22415, 0.23723, 0.26532, 0.32383, 0.45519, 0.78827, 1.6749", \
                        "0.25690, 0.27000, 0.29803, 0.35653, 0.48789, 0.82099, 1.7076", \
                        "0.33656, 0.34953, 0.37746, 0.43597, 0.56746, 0.90067, 1.7874", \
                        "0.51706, 0.53058, 0.55941, 0.61871, 0.75063, 1.0839, 1.9706", \
                        "0.84620, 0.86304, 0.89639, 0.96071, 1.0972, 1.4335, 2.3196");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037953, 0.053815, 0.096889, 0.21342, 0.52515, 1.3578, 3.5811", \
                        "0.038085, 0.053844, 0.096825, 0.21327, 0.52522, 1.3577, 3.5810", \
                        "0.038069, 0.053859, 0.096871, 0.21345, 0.52522, 1.3578, 3.5811", \
                        "0.038172, 0.053882, 0.096908, 0.21329, 0.52524, 1.3578, 3.5810", \
                        "0.040176, 0.055528, 0.097671, 0.21343, 0.52526, 1.3577, 3.5812", \
                        "0.045537, 0.059820, 0.10028, 0.21504, 0.52583, 1.3579, 3.5812", \
                        "0.059859, 0.071910, 0.10809, 0.21749, 0.52749, 1.3589, 3.5814");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042298, 0.052122, 0.075667, 0.13341, 0.28799, 0.71965, 1.8894", \
                        "0.042220, 0.052112, 0.075627, 0.13337, 0.28802, 0.71967, 1.8894", \
                        "0.042302, 0.052121, 0.075653, 0.13342, 0.28801, 0.71967, 1.8894", \
                        "0.042256, 0.052111, 0.075695, 0.13348, 0.28800, 0.71965, 1.8891", \
                        "0.042370, 0.052224, 0.075848, 0.13356, 0.28800, 0.71960, 1.8893", \
                        "0.046377, 0.055938, 0.078773, 0.13528, 0.28854, 0.71970, 1.8891", \
                        "0.063582, 0.072928, 0.093731, 0.14736, 0.29751, 0.72347, 1.8894");
                }
            }
        }
    }
}
