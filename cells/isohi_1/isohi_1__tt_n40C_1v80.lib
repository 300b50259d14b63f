/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__tt_n40C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.010323;
        leakage_power () {
            value : 0.012359;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091189;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.010695;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091189;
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
            capacitance : 0.0019497;
            rise_capacitance : 0.0019457;
            fall_capacitance : 0.0019536;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018312;
            rise_capacitance : 0.0018315;
            fall_capacitance : 0.0018309;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.11007;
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
                    values ("0.064601, 0.073447, 0.095920, 0.15390, 0.30667, 0.71299, 1.7973", \
                        "0.069525, 0.078346, 0.10082, 0.15886, 0.31153, 0.71789, 1.8021", \
                        "0.081175, 0.089929, 0.11230, 0.17037, 0.32320, 0.72957, 1.8138", \
                        "0.10622, 0.11496, 0.13722, 0.19526, 0.34833, 0.75485, 1.8393", \
                        "0.14372, 0.15270, 0.17510, 0.23330, 0.38640, 0.79314, 1.8777", \
                        "0.19310, 0.20288, 0.22577, 0.28373, 0.43700, 0.84410, 1.9287", \
                        "0.24270, 0.25517, 0.28080, 0.33915, 0.49200, 0.89906, 1.9840");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13958, 0.14793, 0.16562, 0.20206, 0.28222, 0.48230, 1.0136", \
                        "0.14475, 0.15308, 0.17077, 0.20721, 0.28735, 0.48744, 1.0188", \
                        "0.15844, 0.16675, 0.18441, 0.22083, 0.30100, 0.50107, 1.0324", \
                        "0.18970, 0.19797, 0.21561, 0.25203, 0.33222, 0.53235, 1.0637", \
                        "0.25936, 0.26767, 0.28535, 0.32189, 0.40219, 0.60240, 1.1337", \
                        "0.39626, 0.40559, 0.42507, 0.46414, 0.54684, 0.74761, 1.2789", \
                        "0.64679, 0.65843, 0.68188, 0.72674, 0.81483, 1.0181, 1.5503");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024869, 0.035719, 0.065363, 0.14541, 0.35934, 0.93095, 2.4574", \
                        "0.024870, 0.035710, 0.065333, 0.14535, 0.35958, 0.93098, 2.4575", \
                        "0.024831, 0.035641, 0.065318, 0.14541, 0.35943, 0.93085, 2.4575", \
                        "0.025340, 0.035956, 0.065398, 0.14541, 0.35947, 0.93107, 2.4572", \
                        "0.027219, 0.037442, 0.066271, 0.14580, 0.35957, 0.93116, 2.4573", \
                        "0.032328, 0.041425, 0.068211, 0.14633, 0.36038, 0.93122, 2.4575", \
                        "0.043909, 0.052465, 0.075579, 0.14860, 0.36095, 0.93229, 2.4582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025789, 0.031806, 0.046189, 0.080949, 0.17203, 0.42620, 1.1182", \
                        "0.025795, 0.031807, 0.046163, 0.080959, 0.17203, 0.42620, 1.1183", \
                        "0.025784, 0.031811, 0.046169, 0.080960, 0.17202, 0.42620, 1.1183", \
                        "0.025755, 0.031832, 0.046209, 0.080978, 0.17202, 0.42618, 1.1183", \
                        "0.026358, 0.032366, 0.046618, 0.081170, 0.17210, 0.42619, 1.1183", \
                        "0.031198, 0.037439, 0.051986, 0.086302, 0.17545, 0.42693, 1.1183", \
                        "0.042311, 0.048978, 0.064363, 0.098593, 0.18435, 0.43111, 1.1195");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077739, 0.0092221, 0.012988, 0.022784, 0.048634, 0.11748, 0.30123", \
                        "0.0076802, 0.0091279, 0.012888, 0.022690, 0.048531, 0.11737, 0.30114", \
                        "0.0075486, 0.0089753, 0.012714, 0.022519, 0.048407, 0.11727, 0.30101", \
                        "0.0073088, 0.0087257, 0.012454, 0.022267, 0.048184, 0.11708, 0.30085", \
                        "0.0070620, 0.0084701, 0.012179, 0.021978, 0.047901, 0.11684, 0.30063", \
                        "0.0069035, 0.0083005, 0.011993, 0.021768, 0.047680, 0.11666, 0.30048", \
                        "0.0069026, 0.0082896, 0.011966, 0.021717, 0.047632, 0.11660, 0.30046");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012831, 0.011582, 0.0081730, -0.0012751, -0.026927, -0.095685, -0.27937", \
                        "0.012687, 0.011438, 0.0080186, -0.0014269, -0.027077, -0.095832, -0.27952", \
                        "0.012535, 0.011301, 0.0078687, -0.0015800, -0.027230, -0.095988, -0.27967", \
                        "0.012429, 0.011175, 0.0077433, -0.0017090, -0.027347, -0.096104, -0.27976", \
                        "0.012319, 0.011051, 0.0075994, -0.0018502, -0.027454, -0.096178, -0.27985", \
                        "0.012211, 0.010924, 0.0074475, -0.0019952, -0.027573, -0.096257, -0.27992", \
                        "0.012127, 0.010822, 0.0073113, -0.0021585, -0.027707, -0.096347, -0.27997");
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
                    values ("0.064601, 0.073447, 0.095920, 0.15390, 0.30667, 0.71299, 1.7973", \
                        "0.069525, 0.078346, 0.10082, 0.15886, 0.31153, 0.71789, 1.8021", \
                        "0.081175, 0.089929, 0.11230, 0.17037, 0.32320, 0.72957, 1.8138", \
                        "0.10622, 0.11496, 0.13722, 0.19526, 0.34833, 0.75485, 1.8393", \
                        "0.14372, 0.15270, 0.17510, 0.23330, 0.38640, 0.79314, 1.8777", \
                        "0.19310, 0.20288, 0.22577, 0.28373, 0.43700, 0.84410, 1.9287", \
                        "0.24270, 0.25517, 0.28080, 0.33915, 0.49200, 0.89906, 1.9840");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13958, 0.14793, 0.16562, 0.20206, 0.28222, 0.48230, 1.0136", \
                        "0.14475, 0.15308, 0.17077, 0.20721, 0.28735, 0.48744, 1.0188", \
                        "0.15844, 0.16675, 0.18441, 0.22083, 0.30100, 0.50107, 1.0324", \
                        "0.18970, 0.19797, 0.21561, 0.25203, 0.33222, 0.53235, 1.0637", \
                        "0.25936, 0.26767, 0.28535, 0.32189, 0.40219, 0.60240, 1.1337", \
                        "0.39626, 0.40559, 0.42507, 0.46414, 0.54684, 0.74761, 1.2789", \
                        "0.64679, 0.65843, 0.68188, 0.72674, 0.81483, 1.0181, 1.5503");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024869, 0.035719, 0.065363, 0.14541, 0.35934, 0.93095, 2.4574", \
                        "0.024870, 0.035710, 0.065333, 0.14535, 0.35958, 0.93098, 2.4575", \
                        "0.024831, 0.035641, 0.065318, 0.14541, 0.35943, 0.93085, 2.4575", \
                        "0.025340, 0.035956, 0.065398, 0.14541, 0.35947, 0.93107, 2.4572", \
                        "0.027219, 0.037442, 0.066271, 0.14580, 0.35957, 0.93116, 2.4573", \
                        "0.032328, 0.041425, 0.068211, 0.14633, 0.36038, 0.93122, 2.4575", \
                        "0.043909, 0.052465, 0.075579, 0.14860, 0.36095, 0.93229, 2.4582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025789, 0.031806, 0.046189, 0.080949, 0.17203, 0.42620, 1.1182", \
                        "0.025795, 0.031807, 0.046163, 0.080959, 0.17203, 0.42620, 1.1183", \
                        "0.025784, 0.031811, 0.046169, 0.080960, 0.17202, 0.42620, 1.1183", \
                        "0.025755, 0.031832, 0.046209, 0.080978, 0.17202, 0.42618, 1.1183", \
                        "0.026358, 0.032366, 0.046618, 0.081170, 0.17210, 0.42619, 1.1183", \
                        "0.031198, 0.037439, 0.051986, 0.086302, 0.17545, 0.42693, 1.1183", \
                        "0.042311, 0.048978, 0.064363, 0.098593, 0.18435, 0.43111, 1.1195");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058213, 0.067020, 0.089420, 0.14724, 0.29966, 0.70575, 1.7898", \
                        "0.063235, 0.072002, 0.094373, 0.15224, 0.30473, 0.71083, 1.7949", \
                        "0.074718, 0.083412, 0.10569, 0.16368, 0.31632, 0.72253, 1.8067", \
                        "0.097336, 0.10611, 0.12836, 0.18628, 0.33921, 0.74561, 1.8298", \
                        "0.12966, 0.13869, 0.16105, 0.21918, 0.37218, 0.77874, 1.8631", \
                        "0.17044, 0.18055, 0.20363, 0.26145, 0.41459, 0.82145, 1.9059", \
                        "0.20491, 0.21828, 0.24519, 0.30380, 0.45639, 0.86317, 1.9479");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12259, 0.13092, 0.14859, 0.18500, 0.26518, 0.46531, 0.99665", \
                        "0.12687, 0.13515, 0.15285, 0.18926, 0.26944, 0.46953, 1.0009", \
                        "0.13934, 0.14760, 0.16528, 0.20167, 0.28186, 0.48200, 1.0133", \
                        "0.17110, 0.17932, 0.19693, 0.23333, 0.31355, 0.51369, 1.0451", \
                        "0.24583, 0.25413, 0.27183, 0.30840, 0.38879, 0.58905, 1.1204", \
                        "0.38553, 0.39556, 0.41572, 0.45482, 0.53779, 0.73890, 1.2702", \
                        "0.62263, 0.63609, 0.66227, 0.70891, 0.79626, 0.99924, 1.5323");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024477, 0.035291, 0.064992, 0.14504, 0.35925, 0.93086, 2.4573", \
                        "0.024444, 0.035293, 0.065015, 0.14501, 0.35926, 0.93081, 2.4573", \
                        "0.024513, 0.035332, 0.065005, 0.14511, 0.35934, 0.93091, 2.4570", \
                        "0.025344, 0.035900, 0.065183, 0.14506, 0.35919, 0.93090, 2.4570", \
                        "0.027622, 0.037661, 0.066199, 0.14570, 0.35941, 0.93081, 2.4572", \
                        "0.034035, 0.042885, 0.068816, 0.14633, 0.36014, 0.93127, 2.4574", \
                        "0.048277, 0.056389, 0.078576, 0.14932, 0.36050, 0.93210, 2.4576");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025747, 0.031817, 0.046175, 0.080975, 0.17203, 0.42619, 1.1183", \
                        "0.025740, 0.031796, 0.046174, 0.080967, 0.17203, 0.42621, 1.1183", \
                        "0.025810, 0.031764, 0.046203, 0.080984, 0.17203, 0.42619, 1.1183", \
                        "0.025804, 0.031836, 0.046248, 0.081018, 0.17204, 0.42621, 1.1182", \
                        "0.026902, 0.032677, 0.046903, 0.081352, 0.17217, 0.42620, 1.1183", \
                        "0.035887, 0.041604, 0.054707, 0.087464, 0.17655, 0.42741, 1.1183", \
                        "0.052056, 0.058851, 0.073354, 0.10338, 0.18502, 0.43225, 1.1208");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0066910, 0.0081633, 0.011943, 0.021711, 0.047541, 0.11635, 0.30006", \
                        "0.0066357, 0.0081029, 0.011865, 0.021656, 0.047493, 0.11631, 0.30001", \
                        "0.0064646, 0.0078990, 0.011655, 0.021467, 0.047339, 0.11618, 0.29990", \
                        "0.0061613, 0.0075855, 0.011320, 0.021144, 0.047043, 0.11591, 0.29966", \
                        "0.0058699, 0.0072792, 0.010999, 0.020803, 0.046722, 0.11565, 0.29940", \
                        "0.0057144, 0.0071104, 0.010808, 0.020581, 0.046504, 0.11546, 0.29925", \
                        "0.0057544, 0.0071351, 0.010809, 0.020563, 0.046475, 0.11543, 0.29927");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010994, 0.0097409, 0.0063163, -0.0031385, -0.028782, -0.097518, -0.28121", \
                        "0.010853, 0.0095988, 0.0061797, -0.0032756, -0.028944, -0.097669, -0.28135", \
                        "0.010721, 0.0094765, 0.0060288, -0.0034312, -0.029080, -0.097860, -0.28150", \
                        "0.010595, 0.0093353, 0.0058891, -0.0035666, -0.029196, -0.097917, -0.28160", \
                        "0.010471, 0.0091877, 0.0057166, -0.0037313, -0.029321, -0.098016, -0.28168", \
                        "0.010404, 0.0091057, 0.0056114, -0.0038525, -0.029413, -0.098066, -0.28169", \
                        "0.010485, 0.0091721, 0.0056450, -0.0038463, -0.029402, -0.098013, -0.28161");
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
                    values ("0.058213, 0.067020, 0.089420, 0.14724, 0.29966, 0.70575, 1.7898", \
                        "0.063235, 0.072002, 0.094373, 0.15224, 0.30473, 0.71083, 1.7949", \
                        "0.074718, 0.083412, 0.10569, 0.16368, 0.31632, 0.72253, 1.8067", \
                        "0.097336, 0.10611, 0.12836, 0.18628, 0.33921, 0.74561, 1.8298", \
                        "0.12966, 0.13869, 0.16105, 0.21918, 0.37218, 0.77874, 1.8631", \
                        "0.17044, 0.18055, 0.20363, 0.26145, 0.41459, 0.82145, 1.9059", \
                        "0.20491, 0.21828, 0.24519, 0.30380, 0.45639, 0.86317, 1.9479");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12259, 0.13092, 0.14859, 0.18500, 0.26518, 0.46531, 0.99665", \
                        "0.12687, 0.13515, 0.15285, 0.18926, 0.26944, 0.46953, 1.0009", \
                        "0.13934, 0.14760, 0.16528, 0.20167, 0.28186, 0.48200, 1.0133", \
                        "0.17110, 0.17932, 0.19693, 0.23333, 0.31355, 0.51369, 1.0451", \
                        "0.24583, 0.25413, 0.27183, 0.30840, 0.38879, 0.58905, 1.1204", \
                        "0.38553, 0.39556, 0.41572, 0.45482, 0.53779, 0.73890, 1.2702", \
                        "0.62263, 0.63609, 0.66227, 0.70891, 0.79626, 0.99924, 1.5323");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024477, 0.035291, 0.064992, 0.14504, 0.35925, 0.93086, 2.4573", \
                        "0.024444, 0.035293, 0.065015, 0.14501, 0.35926, 0.93081, 2.4573", \
                        "0.024513, 0.035332, 0.065005, 0.14511, 0.35934, 0.93091, 2.4570", \
                        "0.025344, 0.035900, 0.065183, 0.14506, 0.35919, 0.93090, 2.4570", \
                        "0.027622, 0.037661, 0.066199, 0.14570, 0.35941, 0.93081, 2.4572", \
                        "0.034035, 0.042885, 0.068816, 0.14633, 0.36014, 0.93127, 2.4574", \
                        "0.048277, 0.056389, 0.078576, 0.14932, 0.36050, 0.93210, 2.4576");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025747, 0.031817, 0.046175, 0.080975, 0.17203, 0.42619, 1.1183", \
                        "0.025740, 0.031796, 0.046174, 0.080967, 0.17203, 0.42621, 1.1183", \
                        "0.025810, 0.031764, 0.046203, 0.080984, 0.17203, 0.42619, 1.1183", \
                        "0.025804, 0.031836, 0.046248, 0.081018, 0.17204, 0.42621, 1.1182", \
                        "0.026902, 0.032677, 0.046903, 0.081352, 0.17217, 0.42620, 1.1183", \
                        "0.035887, 0.041604, 0.054707, 0.087464, 0.17655, 0.42741, 1.1183", \
                        "0.052056, 0.058851, 0.073354, 0.10338, 0.18502, 0.43225, 1.1208");
                }
            }
        }
    }
}
