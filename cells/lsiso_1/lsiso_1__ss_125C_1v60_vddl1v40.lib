/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v40") {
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
    nom_temperature : 125.00;
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.12128;
        leakage_power () {
            value : 0.11521;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.11372;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13172;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12449;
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
            capacitance : 0.0045961;
            rise_capacitance : 0.0045965;
            fall_capacitance : 0.0045957;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022511;
            rise_capacitance : 0.0022460;
            fall_capacitance : 0.0022562;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.038181;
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
                    values ("0.14033, 0.16365, 0.22353, 0.37955, 0.79045, 1.8846, 4.8053", \
                        "0.14638, 0.16972, 0.22968, 0.38581, 0.79674, 1.8909, 4.8115", \
                        "0.16019, 0.18351, 0.24345, 0.39993, 0.81122, 1.9055, 4.8262", \
                        "0.19201, 0.21514, 0.27504, 0.43200, 0.84418, 1.9391, 4.8599", \
                        "0.25769, 0.28065, 0.34023, 0.49713, 0.90996, 2.0057, 4.9271", \
                        "0.38495, 0.40800, 0.46740, 0.62398, 1.0368, 2.1333, 5.0555", \
                        "0.64335, 0.66665, 0.72564, 0.88112, 1.2937, 2.3903, 5.3133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42484, 0.43600, 0.46057, 0.51030, 0.61237, 0.84883, 1.4628", \
                        "0.42575, 0.43701, 0.46160, 0.51134, 0.61343, 0.84992, 1.4639", \
                        "0.43460, 0.44577, 0.47032, 0.52005, 0.62216, 0.85866, 1.4726", \
                        "0.46499, 0.47622, 0.50068, 0.55033, 0.65247, 0.88900, 1.5029", \
                        "0.54464, 0.55579, 0.58021, 0.62985, 0.73192, 0.96848, 1.5823", \
                        "0.70175, 0.71290, 0.73730, 0.78691, 0.88896, 1.1254, 1.7393", \
                        "0.96397, 0.97521, 0.99975, 1.0496, 1.1522, 1.3894, 2.0032");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10926, 0.13841, 0.21693, 0.42678, 0.98650, 2.4820, 6.4758", \
                        "0.10914, 0.13839, 0.21684, 0.42678, 0.98648, 2.4820, 6.4759", \
                        "0.10914, 0.13840, 0.21674, 0.42676, 0.98653, 2.4820, 6.4759", \
                        "0.10913, 0.13839, 0.21691, 0.42678, 0.98654, 2.4820, 6.4759", \
                        "0.11019, 0.13888, 0.21698, 0.42675, 0.98649, 2.4819, 6.4758", \
                        "0.11381, 0.14192, 0.21872, 0.42719, 0.98664, 2.4821, 6.4758", \
                        "0.12350, 0.14836, 0.22155, 0.42822, 0.98741, 2.4821, 6.4759");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056683, 0.063909, 0.081681, 0.12442, 0.23274, 0.53178, 1.3613", \
                        "0.056647, 0.063944, 0.081687, 0.12440, 0.23275, 0.53190, 1.3617", \
                        "0.056678, 0.063955, 0.081694, 0.12439, 0.23276, 0.53180, 1.3616", \
                        "0.056681, 0.063956, 0.081653, 0.12449, 0.23273, 0.53192, 1.3617", \
                        "0.056698, 0.063945, 0.081646, 0.12442, 0.23277, 0.53199, 1.3619", \
                        "0.056682, 0.063944, 0.081700, 0.12444, 0.23277, 0.53198, 1.3619", \
                        "0.057011, 0.064352, 0.082247, 0.12513, 0.23396, 0.53283, 1.3617");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019954, 0.021092, 0.024047, 0.031759, 0.052159, 0.10550, 0.23763", \
                        "0.019886, 0.021022, 0.023978, 0.031698, 0.052099, 0.10545, 0.23760", \
                        "0.019866, 0.020993, 0.023958, 0.031695, 0.052113, 0.10548, 0.23768", \
                        "0.020176, 0.021297, 0.024254, 0.032011, 0.052478, 0.10589, 0.23820", \
                        "0.021613, 0.022722, 0.025670, 0.033427, 0.053928, 0.10745, 0.24006", \
                        "0.025388, 0.026480, 0.029389, 0.037127, 0.057633, 0.11136, 0.24471", \
                        "0.034142, 0.035209, 0.038080, 0.045745, 0.066218, 0.12024, 0.25531");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031100, 0.030116, 0.027439, 0.020050, -0.00015013, -0.054454, -0.19958", \
                        "0.030500, 0.029519, 0.026844, 0.019451, -0.00074580, -0.055045, -0.20017", \
                        "0.029792, 0.028810, 0.026128, 0.018730, -0.0014669, -0.055760, -0.20088", \
                        "0.029170, 0.028188, 0.025494, 0.018095, -0.0021090, -0.056399, -0.20152", \
                        "0.028834, 0.027846, 0.025151, 0.017743, -0.0024638, -0.056747, -0.20186", \
                        "0.029287, 0.028289, 0.025592, 0.018175, -0.0020308, -0.056314, -0.20143", \
                        "0.030534, 0.029538, 0.026833, 0.019413, -0.00078525, -0.055066, -0.20017");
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
                    values ("0.14033, 0.16365, 0.22353, 0.37955, 0.79045, 1.8846, 4.8053", \
                        "0.14638, 0.16972, 0.22968, 0.38581, 0.79674, 1.8909, 4.8115", \
                        "0.16019, 0.18351, 0.24345, 0.39993, 0.81122, 1.9055, 4.8262", \
                        "0.19201, 0.21514, 0.27504, 0.43200, 0.84418, 1.9391, 4.8599", \
                        "0.25769, 0.28065, 0.34023, 0.49713, 0.90996, 2.0057, 4.9271", \
                        "0.38495, 0.40800, 0.46740, 0.62398, 1.0368, 2.1333, 5.0555", \
                        "0.64335, 0.66665, 0.72564, 0.88112, 1.2937, 2.3903, 5.3133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42484, 0.43600, 0.46057, 0.51030, 0.61237, 0.84883, 1.4628", \
                        "0.42575, 0.43701, 0.46160, 0.51134, 0.61343, 0.84992, 1.4639", \
                        "0.43460, 0.44577, 0.47032, 0.52005, 0.62216, 0.85866, 1.4726", \
                        "0.46499, 0.47622, 0.50068, 0.55033, 0.65247, 0.88900, 1.5029", \
                        "0.54464, 0.55579, 0.58021, 0.62985, 0.73192, 0.96848, 1.5823", \
                        "0.70175, 0.71290, 0.73730, 0.78691, 0.88896, 1.1254, 1.7393", \
                        "0.96397, 0.97521, 0.99975, 1.0496, 1.1522, 1.3894, 2.0032");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10926, 0.13841, 0.21693, 0.42678, 0.98650, 2.4820, 6.4758", \
                        "0.10914, 0.13839, 0.21684, 0.42678, 0.98648, 2.4820, 6.4759", \
                        "0.10914, 0.13840, 0.21674, 0.42676, 0.98653, 2.4820, 6.4759", \
                        "0.10913, 0.13839, 0.21691, 0.42678, 0.98654, 2.4820, 6.4759", \
                        "0.11019, 0.13888, 0.21698, 0.42675, 0.98649, 2.4819, 6.4758", \
                        "0.11381, 0.14192, 0.21872, 0.42719, 0.98664, 2.4821, 6.4758", \
                        "0.12350, 0.14836, 0.22155, 0.42822, 0.98741, 2.4821, 6.4759");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056683, 0.063909, 0.081681, 0.12442, 0.23274, 0.53178, 1.3613", \
                        "0.056647, 0.063944, 0.081687, 0.12440, 0.23275, 0.53190, 1.3617", \
                        "0.056678, 0.063955, 0.081694, 0.12439, 0.23276, 0.53180, 1.3616", \
                        "0.056681, 0.063956, 0.081653, 0.12449, 0.23273, 0.53192, 1.3617", \
                        "0.056698, 0.063945, 0.081646, 0.12442, 0.23277, 0.53199, 1.3619", \
                        "0.056682, 0.063944, 0.081700, 0.12444, 0.23277, 0.53198, 1.3619", \
                        "0.057011, 0.064352, 0.082247, 0.12513, 0.23396, 0.53283, 1.3617");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12198, 0.14455, 0.20345, 0.35813, 0.76845, 1.8624, 4.7830", \
                        "0.12593, 0.14875, 0.20817, 0.36354, 0.77434, 1.8686, 4.7892", \
                        "0.13762, 0.16047, 0.22010, 0.37620, 0.78784, 1.8825, 4.8034", \
                        "0.16543, 0.18783, 0.24710, 0.40333, 0.81584, 1.9114, 4.8327", \
                        "0.22400, 0.24781, 0.30685, 0.46245, 0.87509, 1.9716, 4.8938", \
                        "0.32294, 0.35564, 0.43149, 0.59822, 1.0107, 2.1077, 5.0309", \
                        "0.47941, 0.53021, 0.64219, 0.86909, 1.3245, 2.4223, 5.3464");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030445, 0.035619, 0.048774, 0.082336, 0.16985, 0.40132, 1.0173", \
                        "0.035681, 0.040853, 0.054036, 0.087641, 0.17516, 0.40666, 1.0226", \
                        "0.048429, 0.053451, 0.066530, 0.10018, 0.18775, 0.41921, 1.0353", \
                        "0.073529, 0.080377, 0.095821, 0.12942, 0.21699, 0.44846, 1.0644", \
                        "0.10934, 0.12029, 0.14459, 0.19301, 0.28456, 0.51578, 1.1316", \
                        "0.15562, 0.17305, 0.21220, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20193, 0.23019, 0.29342, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10809, 0.13788, 0.21645, 0.42642, 0.98647, 2.4820, 6.4759", \
                        "0.10804, 0.13786, 0.21666, 0.42644, 0.98640, 2.4820, 6.4759", \
                        "0.10813, 0.13780, 0.21655, 0.42645, 0.98644, 2.4820, 6.4758", \
                        "0.10806, 0.13770, 0.21662, 0.42645, 0.98647, 2.4820, 6.4758", \
                        "0.12037, 0.14661, 0.21987, 0.42639, 0.98637, 2.4820, 6.4758", \
                        "0.16881, 0.19532, 0.26167, 0.44450, 0.98642, 2.4821, 6.4759", \
                        "0.27192, 0.30331, 0.37922, 0.55906, 1.0353, 2.4821, 6.4760");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027627, 0.033857, 0.050558, 0.095086, 0.21362, 0.52848, 1.3674", \
                        "0.027337, 0.033646, 0.050499, 0.095145, 0.21365, 0.52841, 1.3676", \
                        "0.028667, 0.034391, 0.050375, 0.095165, 0.21370, 0.52875, 1.3679", \
                        "0.041631, 0.046629, 0.059140, 0.097291, 0.21372, 0.52850, 1.3678", \
                        "0.068115, 0.075517, 0.091702, 0.12567, 0.22166, 0.52877, 1.3680", \
                        "0.11692, 0.12821, 0.15257, 0.20062, 0.29154, 0.54598, 1.3679", \
                        "0.20559, 0.22347, 0.26216, 0.33572, 0.46689, 0.70422, 1.3964");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094421, 0.010546, 0.013448, 0.021110, 0.041480, 0.094832, 0.22705", \
                        "0.0093166, 0.010435, 0.013365, 0.021064, 0.041458, 0.094827, 0.22707", \
                        "0.0091829, 0.010297, 0.013240, 0.020977, 0.041414, 0.094819, 0.22712", \
                        "0.0090755, 0.010180, 0.013102, 0.020847, 0.041330, 0.094806, 0.22725", \
                        "0.0090058, 0.010093, 0.012996, 0.020710, 0.041201, 0.094794, 0.22757", \
                        "0.0089629, 0.010046, 0.012932, 0.020616, 0.041069, 0.094809, 0.22831", \
                        "0.0091281, 0.010182, 0.013015, 0.020635, 0.041022, 0.094944, 0.22990");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00077954, -0.00028662, -0.0031364, -0.010752, -0.031096, -0.085431, -0.23055", \
                        "0.00070595, -0.00035579, -0.0031995, -0.010809, -0.031149, -0.085485, -0.23060", \
                        "0.00060450, -0.00044847, -0.0032765, -0.010870, -0.031198, -0.085526, -0.23064", \
                        "0.00047110, -0.00056925, -0.0033751, -0.010939, -0.031243, -0.085557, -0.23067", \
                        "0.00036481, -0.00067990, -0.0034816, -0.011022, -0.031292, -0.085585, -0.23068", \
                        "0.00042663, -0.00064046, -0.0034821, -0.011056, -0.031329, -0.085606, -0.23069", \
                        "0.00096396, -0.00014493, -0.0030746, -0.010795, -0.031203, -0.085549, -0.23067");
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
                    values ("0.12198, 0.14455, 0.20345, 0.35813, 0.76845, 1.8624, 4.7830", \
                        "0.12593, 0.14875, 0.20817, 0.36354, 0.77434, 1.8686, 4.7892", \
                        "0.13762, 0.16047, 0.22010, 0.37620, 0.78784, 1.8825, 4.8034", \
                        "0.16543, 0.18783, 0.24710, 0.40333, 0.81584, 1.9114, 4.8327", \
                        "0.22400, 0.24781, 0.30685, 0.46245, 0.87509, 1.9716, 4.8938", \
                        "0.32294, 0.35564, 0.43149, 0.59822, 1.0107, 2.1077, 5.0309", \
                        "0.47941, 0.53021, 0.64219, 0.86909, 1.3245, 2.4223, 5.3464");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030445, 0.035619, 0.048774, 0.082336, 0.16985, 0.40132, 1.0173", \
                        "0.035681, 0.040853, 0.054036, 0.087641, 0.17516, 0.40666, 1.0226", \
                        "0.048429, 0.053451, 0.066530, 0.10018, 0.18775, 0.41921, 1.0353", \
                        "0.073529, 0.080377, 0.095821, 0.12942, 0.21699, 0.44846, 1.0644", \
                        "0.10934, 0.12029, 0.14459, 0.19301, 0.28456, 0.51578, 1.1316", \
                        "0.15562, 0.17305, 0.21220, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20193, 0.23019, 0.29342, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10809, 0.13788, 0.21645, 0.42642, 0.98647, 2.4820, 6.4759", \
                        "0.10804, 0.13786, 0.21666, 0.42644, 0.98640, 2.4820, 6.4759", \
                        "0.10813, 0.13780, 0.21655, 0.42645, 0.98644, 2.4820, 6.4758", \
                        "0.10806, 0.13770, 0.21662, 0.42645, 0.98647, 2.4820, 6.4758", \
                        "0.12037, 0.14661, 0.21987, 0.42639, 0.98637, 2.4820, 6.4758", \
                        "0.16881, 0.19532, 0.26167, 0.44450, 0.98642, 2.4821, 6.4759", \
                        "0.27192, 0.30331, 0.37922, 0.55906, 1.0353, 2.4821, 6.4760");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027627, 0.033857, 0.050558, 0.095086, 0.21362, 0.52848, 1.3674", \
                        "0.027337, 0.033646, 0.050499, 0.095145, 0.21365, 0.52841, 1.3676", \
                        "0.028667, 0.034391, 0.050375, 0.095165, 0.21370, 0.52875, 1.3679", \
                        "0.041631, 0.046629, 0.059140, 0.097291, 0.21372, 0.52850, 1.3678", \
                        "0.068115, 0.075517, 0.091702, 0.12567, 0.22166, 0.52877, 1.3680", \
                        "0.11692, 0.12821, 0.15257, 0.20062, 0.29154, 0.54598, 1.3679", \
                        "0.20559, 0.22347, 0.26216, 0.33572, 0.46689, 0.70422, 1.3964");
                }
            }
        }
    }
}
