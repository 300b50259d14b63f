/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_n40C_1v95") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.029904;
        leakage_power () {
            value : 0.037513;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.044853;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.026366;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.033442;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.026101;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.033706;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.014954;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.022294;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.0065351;
            rise_capacitance : 0.0065349;
            fall_capacitance : 0.0065352;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0062355;
            rise_capacitance : 0.0062353;
            fall_capacitance : 0.0062357;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0050160;
            rise_capacitance : 0.0050169;
            fall_capacitance : 0.0050151;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.11218;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044275, 0.052247, 0.072967, 0.12679, 0.26816, 0.64346, 1.6444", \
                        "0.048254, 0.056150, 0.076704, 0.13041, 0.27189, 0.64733, 1.6484", \
                        "0.058873, 0.066638, 0.086925, 0.14041, 0.28195, 0.65768, 1.6590", \
                        "0.082753, 0.092667, 0.11426, 0.16734, 0.30849, 0.68441, 1.6862", \
                        "0.12070, 0.13661, 0.17032, 0.23476, 0.37545, 0.75089, 1.7528", \
                        "0.18458, 0.20850, 0.26054, 0.36011, 0.53436, 0.90866, 1.9098", \
                        "0.31365, 0.34565, 0.41794, 0.56516, 0.83061, 1.2781, 2.2760");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026529, 0.030888, 0.040224, 0.059534, 0.10197, 0.20750, 0.48762", \
                        "0.028921, 0.033494, 0.043139, 0.062721, 0.10528, 0.21082, 0.49097", \
                        "0.034654, 0.040840, 0.052517, 0.073377, 0.11646, 0.22203, 0.50213", \
                        "0.037768, 0.047367, 0.066094, 0.095507, 0.14201, 0.24774, 0.52770", \
                        "0.029357, 0.042541, 0.070607, 0.11991, 0.19009, 0.30403, 0.58324", \
                        "-0.0038468, 0.013519, 0.050637, 0.12340, 0.24199, 0.41265, 0.70815", \
                        "-0.098043, -0.073478, -0.021782, 0.076990, 0.25597, 0.53497, 0.96484");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023250, 0.033641, 0.062003, 0.13815, 0.34108, 0.88292, 2.3301", \
                        "0.023207, 0.033632, 0.061928, 0.13813, 0.34089, 0.88290, 2.3299", \
                        "0.023442, 0.033785, 0.062012, 0.13812, 0.34086, 0.88275, 2.3302", \
                        "0.032811, 0.041641, 0.065718, 0.13816, 0.34095, 0.88298, 2.3299", \
                        "0.053865, 0.066916, 0.094381, 0.15440, 0.34165, 0.88297, 2.3302", \
                        "0.089925, 0.10941, 0.15057, 0.22571, 0.38229, 0.88360, 2.3302", \
                        "0.15555, 0.17992, 0.23817, 0.35341, 0.54966, 0.96764, 2.3304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013593, 0.017278, 0.025533, 0.044338, 0.092663, 0.22772, 0.59664", \
                        "0.014879, 0.018401, 0.026360, 0.044816, 0.092835, 0.22774, 0.59661", \
                        "0.022816, 0.025770, 0.031871, 0.047501, 0.093739, 0.22787, 0.59658", \
                        "0.038086, 0.043473, 0.051845, 0.063205, 0.099418, 0.22852, 0.59661", \
                        "0.057830, 0.067556, 0.085462, 0.10776, 0.13723, 0.23958, 0.59669", \
                        "0.087997, 0.10036, 0.12817, 0.17647, 0.23269, 0.32350, 0.61725", \
                        "0.15044, 0.16586, 0.19938, 0.26882, 0.38309, 0.53187, 0.79798");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015423, 0.017125, 0.021593, 0.033201, 0.063661, 0.14452, 0.36016", \
                        "0.015412, 0.017101, 0.021529, 0.033100, 0.063578, 0.14448, 0.36015", \
                        "0.015354, 0.017010, 0.021382, 0.032909, 0.063401, 0.14438, 0.36010", \
                        "0.015354, 0.016973, 0.021283, 0.032738, 0.063176, 0.14420, 0.36001", \
                        "0.015548, 0.017117, 0.021346, 0.032689, 0.063003, 0.14397, 0.35984", \
                        "0.016528, 0.017982, 0.022017, 0.033129, 0.063172, 0.14390, 0.35966", \
                        "0.020162, 0.021280, 0.024807, 0.035309, 0.064699, 0.14472, 0.35990");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0096278, -0.011101, -0.015197, -0.026413, -0.056592, -0.13730, -0.35289", \
                        "-0.0097461, -0.011213, -0.015288, -0.026460, -0.056616, -0.13731, -0.35289", \
                        "-0.0097980, -0.011309, -0.015395, -0.026539, -0.056653, -0.13733, -0.35290", \
                        "-0.0096097, -0.011226, -0.015427, -0.026607, -0.056695, -0.13735, -0.35291", \
                        "-0.0088762, -0.010632, -0.015095, -0.026512, -0.056683, -0.13734, -0.35290", \
                        "-0.0071281, -0.0089943, -0.013758, -0.025729, -0.056333, -0.13718, -0.35282", \
                        "-0.0029612, -0.0050057, -0.010130, -0.022879, -0.054633, -0.13630, -0.35237");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044275, 0.052247, 0.072967, 0.12679, 0.26816, 0.64346, 1.6444", \
                        "0.048254, 0.056150, 0.076704, 0.13041, 0.27189, 0.64733, 1.6484", \
                        "0.058873, 0.066638, 0.086925, 0.14041, 0.28195, 0.65768, 1.6590", \
                        "0.082753, 0.092667, 0.11426, 0.16734, 0.30849, 0.68441, 1.6862", \
                        "0.12070, 0.13661, 0.17032, 0.23476, 0.37545, 0.75089, 1.7528", \
                        "0.18458, 0.20850, 0.26054, 0.36011, 0.53436, 0.90866, 1.9098", \
                        "0.31365, 0.34565, 0.41794, 0.56516, 0.83061, 1.2781, 2.2760");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026527, 0.030885, 0.040222, 0.059532, 0.10197, 0.20750, 0.48761", \
                        "0.028919, 0.033492, 0.043137, 0.062719, 0.10528, 0.21082, 0.49097", \
                        "0.034654, 0.040839, 0.052517, 0.073376, 0.11646, 0.22203, 0.50213", \
                        "0.037768, 0.047367, 0.066094, 0.095507, 0.14201, 0.24771, 0.52770", \
                        "0.029357, 0.042541, 0.070607, 0.11991, 0.19009, 0.30403, 0.58324", \
                        "-0.0038468, 0.013519, 0.050637, 0.12340, 0.24199, 0.41265, 0.70815", \
                        "-0.098043, -0.073478, -0.021782, 0.076990, 0.25597, 0.53497, 0.96484");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023250, 0.033641, 0.062003, 0.13814, 0.34108, 0.88292, 2.3301", \
                        "0.023201, 0.033632, 0.061928, 0.13813, 0.34087, 0.88290, 2.3299", \
                        "0.023442, 0.033784, 0.062011, 0.13812, 0.34085, 0.88274, 2.3302", \
                        "0.032811, 0.041641, 0.065718, 0.13816, 0.34095, 0.88298, 2.3299", \
                        "0.053865, 0.066916, 0.094381, 0.15440, 0.34165, 0.88297, 2.3302", \
                        "0.089925, 0.10941, 0.15057, 0.22571, 0.38229, 0.88360, 2.3302", \
                        "0.15555, 0.17992, 0.23817, 0.35341, 0.54966, 0.96764, 2.3304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013593, 0.017278, 0.025533, 0.044338, 0.092663, 0.22772, 0.59664", \
                        "0.014879, 0.018401, 0.026360, 0.044816, 0.092835, 0.22774, 0.59661", \
                        "0.022816, 0.025770, 0.031871, 0.047501, 0.093739, 0.22787, 0.59658", \
                        "0.038086, 0.043473, 0.051845, 0.063205, 0.099417, 0.22851, 0.59661", \
                        "0.057830, 0.067556, 0.085462, 0.10776, 0.13723, 0.23958, 0.59669", \
                        "0.087997, 0.10036, 0.12817, 0.17647, 0.23269, 0.32350, 0.61725", \
                        "0.15044, 0.16586, 0.19938, 0.26882, 0.38309, 0.53187, 0.79798");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044270, 0.052242, 0.072962, 0.12679, 0.26815, 0.64345, 1.6444", \
                        "0.048247, 0.056146, 0.076701, 0.13041, 0.27188, 0.64733, 1.6484", \
                        "0.058872, 0.066636, 0.086923, 0.14041, 0.28194, 0.65767, 1.6590", \
                        "0.082752, 0.092667, 0.11426, 0.16734, 0.30849, 0.68441, 1.6862", \
                        "0.12070, 0.13661, 0.17032, 0.23475, 0.37545, 0.75089, 1.7528", \
                        "0.18458, 0.20850, 0.26054, 0.36011, 0.53436, 0.90866, 1.9098", \
                        "0.31365, 0.34565, 0.41794, 0.56516, 0.83061, 1.2781, 2.2759");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026529, 0.030888, 0.040224, 0.059534, 0.10197, 0.20750, 0.48762", \
                        "0.028921, 0.033494, 0.043139, 0.062721, 0.10528, 0.21082, 0.49097", \
                        "0.034654, 0.040840, 0.052517, 0.073377, 0.11646, 0.22203, 0.50213", \
                        "0.037768, 0.047367, 0.066094, 0.095507, 0.14201, 0.24774, 0.52770", \
                        "0.029356, 0.042541, 0.070607, 0.11991, 0.19009, 0.30403, 0.58324", \
                        "-0.0038468, 0.013519, 0.050637, 0.12340, 0.24199, 0.41265, 0.70815", \
                        "-0.098043, -0.073478, -0.021782, 0.076990, 0.25597, 0.53497, 0.96484");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023250, 0.033641, 0.062003, 0.13815, 0.34108, 0.88292, 2.3301", \
                        "0.023207, 0.033632, 0.061925, 0.13813, 0.34089, 0.88290, 2.3299", \
                        "0.023442, 0.033785, 0.062012, 0.13812, 0.34086, 0.88275, 2.3302", \
                        "0.032811, 0.041641, 0.065718, 0.13816, 0.34095, 0.88298, 2.3299", \
                        "0.053865, 0.066916, 0.094381, 0.15440, 0.34165, 0.88297, 2.3302", \
                        "0.089925, 0.10941, 0.15057, 0.22571, 0.38229, 0.88360, 2.3302", \
                        "0.15555, 0.17992, 0.23817, 0.35341, 0.54966, 0.96764, 2.3304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013593, 0.017278, 0.025533, 0.044338, 0.092662, 0.22772, 0.59664", \
                        "0.014879, 0.018401, 0.026360, 0.044816, 0.092835, 0.22774, 0.59661", \
                        "0.022816, 0.025769, 0.031871, 0.047501, 0.093739, 0.22787, 0.59658", \
                        "0.038085, 0.043473, 0.051845, 0.063205, 0.099418, 0.22852, 0.59660", \
                        "0.057830, 0.067556, 0.085461, 0.10776, 0.13723, 0.23958, 0.59669", \
                        "0.087997, 0.10036, 0.12817, 0.17647, 0.23269, 0.32350, 0.61725", \
                        "0.15044, 0.16586, 0.19938, 0.26882, 0.38309, 0.53187, 0.79798");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040387, 0.048387, 0.069102, 0.12283, 0.26410, 0.63923, 1.6402", \
                        "0.044734, 0.052638, 0.073174, 0.12687, 0.26823, 0.64363, 1.6447", \
                        "0.055943, 0.063725, 0.084036, 0.13752, 0.27903, 0.65468, 1.6561", \
                        "0.080198, 0.090429, 0.11245, 0.16549, 0.30677, 0.68258, 1.6842", \
                        "0.11859, 0.13478, 0.16887, 0.23372, 0.37444, 0.74993, 1.7518", \
                        "0.18345, 0.20743, 0.25964, 0.35938, 0.53389, 0.90826, 1.9093", \
                        "0.31340, 0.34539, 0.41768, 0.56486, 0.83037, 1.2779, 2.2758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033105, 0.037670, 0.047200, 0.066616, 0.10905, 0.21449, 0.49469", \
                        "0.034850, 0.039536, 0.049276, 0.068872, 0.11139, 0.21690, 0.49705", \
                        "0.040362, 0.046374, 0.057418, 0.077957, 0.12090, 0.22644, 0.50657", \
                        "0.042277, 0.052056, 0.070507, 0.098920, 0.14491, 0.25059, 0.53059", \
                        "0.031304, 0.044895, 0.073572, 0.12289, 0.19232, 0.30581, 0.58501", \
                        "-0.0033016, 0.014212, 0.051695, 0.12524, 0.24389, 0.41413, 0.70932", \
                        "-0.097901, -0.073314, -0.021507, 0.077535, 0.25710, 0.53616, 0.96568");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023077, 0.033514, 0.061952, 0.13793, 0.34102, 0.88276, 2.3303", \
                        "0.023090, 0.033568, 0.061954, 0.13809, 0.34110, 0.88282, 2.3303", \
                        "0.023624, 0.033827, 0.061982, 0.13800, 0.34113, 0.88292, 2.3302", \
                        "0.033973, 0.042853, 0.066427, 0.13811, 0.34098, 0.88299, 2.3302", \
                        "0.055103, 0.068197, 0.095379, 0.15508, 0.34182, 0.88281, 2.3300", \
                        "0.091017, 0.11036, 0.15142, 0.22646, 0.38235, 0.88376, 2.3303", \
                        "0.15590, 0.18029, 0.23842, 0.35365, 0.54988, 0.96734, 2.3305");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015087, 0.018485, 0.026255, 0.044629, 0.092678, 0.22770, 0.59664", \
                        "0.015780, 0.019069, 0.026690, 0.044867, 0.092777, 0.22771, 0.59662", \
                        "0.022230, 0.024723, 0.030603, 0.046785, 0.093471, 0.22780, 0.59659", \
                        "0.039073, 0.043820, 0.050840, 0.061378, 0.098524, 0.22840, 0.59660", \
                        "0.058894, 0.068673, 0.086276, 0.10707, 0.13567, 0.23894, 0.59670", \
                        "0.088024, 0.10065, 0.12880, 0.17719, 0.23233, 0.32231, 0.61680", \
                        "0.15038, 0.16573, 0.19956, 0.26926, 0.38365, 0.53107, 0.79794");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011345, 0.013064, 0.017531, 0.029110, 0.059530, 0.14036, 0.35600", \
                        "0.011293, 0.012985, 0.017410, 0.028979, 0.059437, 0.14032, 0.35598", \
                        "0.011202, 0.012860, 0.017236, 0.028768, 0.059257, 0.14022, 0.35593", \
                        "0.011185, 0.012805, 0.017117, 0.028575, 0.059016, 0.14004, 0.35584", \
                        "0.011383, 0.012950, 0.017175, 0.028519, 0.058839, 0.13980, 0.35567", \
                        "0.012388, 0.013834, 0.017863, 0.028966, 0.058999, 0.13973, 0.35549", \
                        "0.016022, 0.017138, 0.020661, 0.031157, 0.060539, 0.14055, 0.35573");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0054983, -0.0069628, -0.011050, -0.022253, -0.052425, -0.13313, -0.34871", \
                        "-0.0055868, -0.0070638, -0.011136, -0.022300, -0.052439, -0.13314, -0.34871", \
                        "-0.0055920, -0.0071137, -0.011213, -0.022362, -0.052475, -0.13315, -0.34872", \
                        "-0.0053808, -0.0069995, -0.011211, -0.022406, -0.052505, -0.13316, -0.34873", \
                        "-0.0046576, -0.0064222, -0.010881, -0.022302, -0.052484, -0.13315, -0.34872", \
                        "-0.0029212, -0.0047938, -0.0095582, -0.021526, -0.052133, -0.13299, -0.34863", \
                        "0.0012454, -0.00080107, -0.0059346, -0.018685, -0.050439, -0.13210, -0.34818");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040387, 0.048387, 0.069102, 0.12283, 0.26410, 0.63923, 1.6402", \
                        "0.044734, 0.052638, 0.073174, 0.12687, 0.26823, 0.64363, 1.6447", \
                        "0.055943, 0.063725, 0.084036, 0.13752, 0.27903, 0.65468, 1.6561", \
                        "0.080198, 0.090429, 0.11245, 0.16549, 0.30677, 0.68258, 1.6842", \
                        "0.11859, 0.13478, 0.16887, 0.23372, 0.37444, 0.74993, 1.7518", \
                        "0.18345, 0.20743, 0.25964, 0.35938, 0.53389, 0.90826, 1.9092", \
                        "0.31340, 0.34539, 0.41768, 0.56486, 0.83037, 1.2779, 2.2758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033105, 0.037670, 0.047200, 0.066616, 0.10905, 0.21449, 0.49468", \
                        "0.034849, 0.039536, 0.049276, 0.068872, 0.11139, 0.21690, 0.49705", \
                        "0.040362, 0.046374, 0.057418, 0.077957, 0.12090, 0.22644, 0.50657", \
                        "0.042277, 0.052056, 0.070507, 0.098920, 0.14491, 0.25059, 0.53059", \
                        "0.031304, 0.044895, 0.073572, 0.12289, 0.19232, 0.30581, 0.58501", \
                        "-0.0033016, 0.014212, 0.051695, 0.12524, 0.24389, 0.41413, 0.70932", \
                        "-0.097901, -0.073314, -0.021507, 0.077535, 0.25710, 0.53616, 0.96568");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023077, 0.033514, 0.061952, 0.13793, 0.34102, 0.88276, 2.3303", \
                        "0.023090, 0.033568, 0.061954, 0.13809, 0.34110, 0.88282, 2.3303", \
                        "0.023623, 0.033827, 0.061982, 0.13800, 0.34113, 0.88292, 2.3302", \
                        "0.033973, 0.042853, 0.066426, 0.13811, 0.34098, 0.88299, 2.3302", \
                        "0.055103, 0.068197, 0.095379, 0.15508, 0.34182, 0.88281, 2.3300", \
                        "0.091017, 0.11036, 0.15142, 0.22646, 0.38235, 0.88376, 2.3303", \
                        "0.15590, 0.18029, 0.23842, 0.35365, 0.54988, 0.96733, 2.3305");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015086, 0.018485, 0.026255, 0.044629, 0.092678, 0.22770, 0.59664", \
                        "0.015780, 0.019069, 0.026690, 0.044867, 0.092777, 0.22771, 0.59662", \
                        "0.022230, 0.024723, 0.030603, 0.046785, 0.093471, 0.22780, 0.59659", \
                        "0.039073, 0.043820, 0.050840, 0.061378, 0.098524, 0.22840, 0.59660", \
                        "0.058894, 0.068673, 0.086276, 0.10707, 0.13567, 0.23894, 0.59670", \
                        "0.088024, 0.10065, 0.12880, 0.17719, 0.23233, 0.32230, 0.61679", \
                        "0.15038, 0.16573, 0.19956, 0.26926, 0.38365, 0.53107, 0.79794");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040387, 0.048387, 0.069102, 0.12283, 0.26410, 0.63923, 1.6402", \
                        "0.044734, 0.052638, 0.073174, 0.12687, 0.26823, 0.64363, 1.6447", \
                        "0.055943, 0.063725, 0.084035, 0.13752, 0.27903, 0.65468, 1.6561", \
                        "0.080198, 0.090429, 0.11245, 0.16549, 0.30677, 0.68258, 1.6842", \
                        "0.11859, 0.13478, 0.16887, 0.23372, 0.37444, 0.74993, 1.7518", \
                        "0.18345, 0.20743, 0.25964, 0.35938, 0.53389, 0.90826, 1.9093", \
                        "0.31340, 0.34539, 0.41768, 0.56486, 0.83037, 1.2779, 2.2758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033104, 0.037670, 0.047200, 0.066616, 0.10905, 0.21449, 0.49469", \
                        "0.034850, 0.039536, 0.049276, 0.068872, 0.11139, 0.21690, 0.49705", \
                        "0.040362, 0.046374, 0.057418, 0.077957, 0.12090, 0.22644, 0.50657", \
                        "0.042277, 0.052054, 0.070507, 0.098920, 0.14491, 0.25059, 0.53059", \
                        "0.031304, 0.044895, 0.073572, 0.12289, 0.19232, 0.30581, 0.58501", \
                        "-0.0033016, 0.014212, 0.051695, 0.12524, 0.24389, 0.41413, 0.70932", \
                        "-0.097901, -0.073314, -0.021507, 0.077535, 0.25710, 0.53616, 0.96568");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023077, 0.033514, 0.061952, 0.13793, 0.34102, 0.88276, 2.3303", \
                        "0.023090, 0.033568, 0.061954, 0.13809, 0.34110, 0.88282, 2.3303", \
                        "0.023624, 0.033827, 0.061982, 0.13800, 0.34113, 0.88292, 2.3302", \
                        "0.033973, 0.042853, 0.066427, 0.13811, 0.34098, 0.88299, 2.3302", \
                        "0.055103, 0.068197, 0.095379, 0.15508, 0.34182, 0.88281, 2.3300", \
                        "0.091017, 0.11036, 0.15142, 0.22646, 0.38235, 0.88376, 2.3302", \
                        "0.15590, 0.18029, 0.23842, 0.35365, 0.54988, 0.96734, 2.3305");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015087, 0.018485, 0.026255, 0.044629, 0.092678, 0.22770, 0.59664", \
                        "0.015780, 0.019069, 0.026690, 0.044867, 0.092777, 0.22771, 0.59662", \
                        "0.022230, 0.024723, 0.030603, 0.046785, 0.093471, 0.22780, 0.59659", \
                        "0.039073, 0.043819, 0.050840, 0.061378, 0.098524, 0.22840, 0.59660", \
                        "0.058894, 0.068673, 0.086276, 0.10707, 0.13567, 0.23894, 0.59670", \
                        "0.088024, 0.10065, 0.12880, 0.17719, 0.23233, 0.32231, 0.61680", \
                        "0.15038, 0.16573, 0.19956, 0.26926, 0.38365, 0.53107, 0.79794");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096820, 0.10458, 0.12482, 0.17800, 0.31902, 0.69440, 1.6956", \
                        "0.10104, 0.10879, 0.12900, 0.18222, 0.32319, 0.69859, 1.6998", \
                        "0.11338, 0.12114, 0.14134, 0.19461, 0.33567, 0.71097, 1.7121", \
                        "0.14357, 0.15131, 0.17158, 0.22489, 0.36602, 0.74129, 1.7424", \
                        "0.19996, 0.20772, 0.22791, 0.28122, 0.42247, 0.79774, 1.7987", \
                        "0.29020, 0.29805, 0.31826, 0.37154, 0.51260, 0.88794, 1.8891", \
                        "0.44705, 0.45519, 0.47548, 0.52868, 0.66989, 1.0453, 2.0463");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062641, 0.067149, 0.076569, 0.095750, 0.13795, 0.24343, 0.52361", \
                        "0.066795, 0.071271, 0.080670, 0.099856, 0.14204, 0.24750, 0.52750", \
                        "0.078855, 0.083309, 0.092698, 0.11189, 0.15411, 0.25961, 0.53956", \
                        "0.10776, 0.11233, 0.12187, 0.14124, 0.18357, 0.28909, 0.56927", \
                        "0.15738, 0.16302, 0.17444, 0.19611, 0.24040, 0.34626, 0.62619", \
                        "0.23874, 0.24574, 0.26003, 0.28614, 0.33429, 0.44201, 0.72271", \
                        "0.38525, 0.39391, 0.41167, 0.44412, 0.50031, 0.61166, 0.89249");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023689, 0.033895, 0.061948, 0.13800, 0.34110, 0.88302, 2.3303", \
                        "0.023692, 0.033853, 0.062020, 0.13814, 0.34109, 0.88303, 2.3301", \
                        "0.023734, 0.033906, 0.062019, 0.13801, 0.34103, 0.88302, 2.3302", \
                        "0.024276, 0.034374, 0.062446, 0.13814, 0.34114, 0.88298, 2.3302", \
                        "0.027067, 0.036320, 0.063176, 0.13857, 0.34155, 0.88301, 2.3303", \
                        "0.034099, 0.042350, 0.066477, 0.13922, 0.34203, 0.88341, 2.3302", \
                        "0.047172, 0.056571, 0.078600, 0.14444, 0.34319, 0.88420, 2.3310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015636, 0.019051, 0.026752, 0.044951, 0.092821, 0.22773, 0.59662", \
                        "0.015604, 0.018993, 0.026744, 0.044950, 0.092817, 0.22770, 0.59660", \
                        "0.015534, 0.018964, 0.026699, 0.044939, 0.092810, 0.22772, 0.59661", \
                        "0.015667, 0.018673, 0.026204, 0.044476, 0.092633, 0.22768, 0.59661", \
                        "0.020912, 0.024339, 0.031750, 0.049063, 0.095337, 0.22824, 0.59664", \
                        "0.028756, 0.032919, 0.041562, 0.059050, 0.10241, 0.23197, 0.59771", \
                        "0.039669, 0.044648, 0.055190, 0.075271, 0.11691, 0.23758, 0.59989");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026931, 0.028569, 0.032924, 0.044397, 0.074775, 0.15565, 0.37134", \
                        "0.026559, 0.028203, 0.032557, 0.044028, 0.074507, 0.15528, 0.37097", \
                        "0.026348, 0.027985, 0.032355, 0.043847, 0.074208, 0.15512, 0.37077", \
                        "0.026345, 0.027999, 0.032354, 0.043849, 0.074233, 0.15511, 0.37074", \
                        "0.026637, 0.028289, 0.032650, 0.044159, 0.074585, 0.15545, 0.37110", \
                        "0.027707, 0.029349, 0.033702, 0.045211, 0.075635, 0.15654, 0.37223", \
                        "0.030887, 0.032515, 0.036844, 0.048342, 0.078798, 0.15970, 0.37540");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084535, 0.0070078, 0.0029939, -0.0081370, -0.038260, -0.11899, -0.33457", \
                        "0.0081179, 0.0066750, 0.0026554, -0.0084770, -0.038614, -0.11933, -0.33486", \
                        "0.0079068, 0.0064530, 0.0024275, -0.0086748, -0.038809, -0.11950, -0.33516", \
                        "0.0078307, 0.0063585, 0.0023171, -0.0087642, -0.038844, -0.11949, -0.33505", \
                        "0.0081543, 0.0066328, 0.0025549, -0.0085360, -0.038534, -0.11915, -0.33471", \
                        "0.0094414, 0.0078566, 0.0037010, -0.0074231, -0.037428, -0.11800, -0.33348", \
                        "0.013164, 0.011479, 0.0072056, -0.0040192, -0.034048, -0.11460, -0.33007");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096820, 0.10458, 0.12482, 0.17800, 0.31902, 0.69440, 1.6956", \
                        "0.10104, 0.10879, 0.12900, 0.18222, 0.32319, 0.69859, 1.6998", \
                        "0.11338, 0.12114, 0.14134, 0.19461, 0.33567, 0.71097, 1.7121", \
                        "0.14357, 0.15131, 0.17158, 0.22489, 0.36602, 0.74129, 1.7424", \
                        "0.19996, 0.20772, 0.22791, 0.28122, 0.42247, 0.79774, 1.7987", \
                        "0.29020, 0.29805, 0.31826, 0.37154, 0.51260, 0.88794, 1.8891", \
                        "0.44705, 0.45519, 0.47548, 0.52868, 0.66989, 1.0453, 2.0463");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049670, 0.054262, 0.063891, 0.083447, 0.12598, 0.23146, 0.51142", \
                        "0.053923, 0.058497, 0.068110, 0.087659, 0.13018, 0.23570, 0.51568", \
                        "0.064639, 0.069195, 0.078765, 0.098286, 0.14080, 0.24630, 0.52626", \
                        "0.085436, 0.089889, 0.099253, 0.11849, 0.16088, 0.26636, 0.54639", \
                        "0.099693, 0.10424, 0.11377, 0.13316, 0.17528, 0.27989, 0.56012", \
                        "0.097514, 0.10218, 0.11192, 0.13158, 0.17407, 0.27905, 0.55772", \
                        "0.049434, 0.054520, 0.064984, 0.085431, 0.12863, 0.23438, 0.51416");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023689, 0.033895, 0.061948, 0.13800, 0.34094, 0.88302, 2.3303", \
                        "0.023692, 0.033853, 0.062020, 0.13792, 0.34109, 0.88289, 2.3301", \
                        "0.023734, 0.033906, 0.062019, 0.13801, 0.34103, 0.88299, 2.3302", \
                        "0.023745, 0.033879, 0.062013, 0.13793, 0.34114, 0.88292, 2.3302", \
                        "0.023959, 0.033980, 0.061918, 0.13787, 0.34116, 0.88301, 2.3303", \
                        "0.025040, 0.034632, 0.062089, 0.13805, 0.34094, 0.88292, 2.3301", \
                        "0.027144, 0.036140, 0.062616, 0.13809, 0.34082, 0.88296, 2.3301");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015636, 0.019051, 0.026752, 0.044951, 0.092821, 0.22773, 0.59661", \
                        "0.015604, 0.018993, 0.026744, 0.044950, 0.092817, 0.22770, 0.59660", \
                        "0.015534, 0.018964, 0.026699, 0.044939, 0.092810, 0.22772, 0.59661", \
                        "0.015454, 0.018668, 0.026204, 0.044476, 0.092633, 0.22768, 0.59659", \
                        "0.015740, 0.019012, 0.026572, 0.044565, 0.091897, 0.22682, 0.59655", \
                        "0.016375, 0.019632, 0.027128, 0.045120, 0.092622, 0.22668, 0.59520", \
                        "0.018578, 0.021849, 0.029194, 0.046747, 0.093899, 0.22799, 0.59540");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044160, 0.052478, 0.073730, 0.12784, 0.26907, 0.64410, 1.6450", \
                        "0.048174, 0.056370, 0.077424, 0.13163, 0.27309, 0.64826, 1.6491", \
                        "0.056200, 0.064213, 0.085053, 0.13921, 0.28107, 0.65655, 1.6576", \
                        "0.065679, 0.073675, 0.094459, 0.14855, 0.29054, 0.66636, 1.6676", \
                        "0.072453, 0.080681, 0.10125, 0.15511, 0.29729, 0.67333, 1.6749", \
                        "0.064001, 0.073600, 0.095046, 0.14843, 0.29021, 0.66670, 1.6685", \
                        "0.0066619, 0.019364, 0.045598, 0.10080, 0.24216, 0.61839, 1.6207");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062641, 0.067149, 0.076569, 0.095750, 0.13795, 0.24343, 0.52361", \
                        "0.066795, 0.071271, 0.080670, 0.099856, 0.14204, 0.24750, 0.52750", \
                        "0.078855, 0.083309, 0.092698, 0.11189, 0.15411, 0.25961, 0.53956", \
                        "0.10776, 0.11233, 0.12187, 0.14124, 0.18357, 0.28909, 0.56927", \
                        "0.15738, 0.16302, 0.17444, 0.19611, 0.24040, 0.34626, 0.62619", \
                        "0.23874, 0.24574, 0.26003, 0.28614, 0.33429, 0.44201, 0.72271", \
                        "0.38525, 0.39391, 0.41167, 0.44412, 0.50031, 0.61166, 0.89249");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022997, 0.033508, 0.061933, 0.13784, 0.34110, 0.88278, 2.3303", \
                        "0.022976, 0.033507, 0.061943, 0.13814, 0.34088, 0.88303, 2.3300", \
                        "0.023220, 0.033592, 0.061954, 0.13794, 0.34084, 0.88302, 2.3302", \
                        "0.024276, 0.034374, 0.062446, 0.13814, 0.34099, 0.88298, 2.3302", \
                        "0.027067, 0.036320, 0.063176, 0.13857, 0.34155, 0.88282, 2.3302", \
                        "0.034099, 0.042350, 0.066477, 0.13922, 0.34203, 0.88341, 2.3302", \
                        "0.047172, 0.056571, 0.078600, 0.14444, 0.34319, 0.88420, 2.3310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014457, 0.017655, 0.025261, 0.043696, 0.092147, 0.22760, 0.59662", \
                        "0.014463, 0.017659, 0.025269, 0.043681, 0.092149, 0.22761, 0.59660", \
                        "0.014495, 0.017686, 0.025311, 0.043694, 0.092136, 0.22758, 0.59661", \
                        "0.015667, 0.018673, 0.025967, 0.044050, 0.092262, 0.22762, 0.59661", \
                        "0.020912, 0.024339, 0.031750, 0.049063, 0.095337, 0.22824, 0.59664", \
                        "0.028756, 0.032919, 0.041562, 0.059050, 0.10241, 0.23197, 0.59771", \
                        "0.039669, 0.044648, 0.055190, 0.075271, 0.11691, 0.23758, 0.59989");
                }
            }
        }
    }
}
