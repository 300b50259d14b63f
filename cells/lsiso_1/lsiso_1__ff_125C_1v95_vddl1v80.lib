/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v80") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 2.4219;
        leakage_power () {
            value : 2.6737;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.1196;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 2.5931;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 3.3011;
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
            capacitance : 0.0050047;
            rise_capacitance : 0.0050049;
            fall_capacitance : 0.0050045;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0024451;
            rise_capacitance : 0.0024432;
            fall_capacitance : 0.0024471;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.071830;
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
                    values ("0.067847, 0.080203, 0.11141, 0.19169, 0.40252, 0.96339, 2.4602", \
                        "0.071883, 0.084197, 0.11538, 0.19581, 0.40682, 0.96781, 2.4646", \
                        "0.080136, 0.092251, 0.12329, 0.20383, 0.41528, 0.97649, 2.4733", \
                        "0.093285, 0.10521, 0.13588, 0.21611, 0.42775, 0.98933, 2.4864", \
                        "0.11196, 0.12370, 0.15373, 0.23314, 0.44425, 1.0060, 2.5033", \
                        "0.13620, 0.14815, 0.17759, 0.25508, 0.46439, 1.0252, 2.5224", \
                        "0.16032, 0.17301, 0.20228, 0.27750, 0.48308, 1.0405, 2.5359");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18476, 0.19068, 0.20401, 0.23189, 0.29044, 0.42806, 0.78790", \
                        "0.18504, 0.19095, 0.20427, 0.23214, 0.29070, 0.42836, 0.78807", \
                        "0.19231, 0.19820, 0.21147, 0.23932, 0.29788, 0.43552, 0.79524", \
                        "0.21140, 0.21731, 0.23054, 0.25836, 0.31691, 0.45458, 0.81446", \
                        "0.24022, 0.24612, 0.25945, 0.28731, 0.34591, 0.48361, 0.84331", \
                        "0.28603, 0.29197, 0.30532, 0.33339, 0.39242, 0.53092, 0.89115", \
                        "0.37860, 0.38485, 0.39890, 0.42847, 0.49010, 0.63126, 0.99291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058839, 0.074645, 0.11678, 0.22986, 0.53279, 1.3417, 3.5020", \
                        "0.058836, 0.074644, 0.11678, 0.22973, 0.53277, 1.3416, 3.5019", \
                        "0.058848, 0.074713, 0.11674, 0.22993, 0.53276, 1.3417, 3.5021", \
                        "0.059975, 0.075526, 0.11709, 0.22990, 0.53280, 1.3417, 3.5021", \
                        "0.062969, 0.077661, 0.11832, 0.23048, 0.53280, 1.3416, 3.5021", \
                        "0.070204, 0.083496, 0.12109, 0.23074, 0.53324, 1.3418, 3.5021", \
                        "0.078673, 0.091141, 0.12651, 0.23188, 0.53360, 1.3424, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030099, 0.034461, 0.045226, 0.071115, 0.13659, 0.31728, 0.81790", \
                        "0.030090, 0.034472, 0.045244, 0.071132, 0.13661, 0.31729, 0.81771", \
                        "0.030084, 0.034493, 0.045231, 0.071134, 0.13663, 0.31727, 0.81769", \
                        "0.030079, 0.034486, 0.045232, 0.071140, 0.13668, 0.31743, 0.81790", \
                        "0.030462, 0.034848, 0.045541, 0.071344, 0.13666, 0.31735, 0.81762", \
                        "0.030558, 0.034982, 0.045788, 0.071773, 0.13753, 0.31855, 0.81782", \
                        "0.033016, 0.037640, 0.048879, 0.075639, 0.14230, 0.32239, 0.81999");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028959, 0.030670, 0.035101, 0.046598, 0.076953, 0.15773, 0.37286", \
                        "0.028956, 0.030654, 0.035084, 0.046604, 0.076989, 0.15778, 0.37291", \
                        "0.029586, 0.031252, 0.035656, 0.047203, 0.077643, 0.15847, 0.37362", \
                        "0.031852, 0.033467, 0.037788, 0.049290, 0.079769, 0.16065, 0.37585", \
                        "0.037878, 0.039426, 0.043625, 0.054967, 0.085368, 0.16628, 0.38154", \
                        "0.052076, 0.053546, 0.057581, 0.068647, 0.098776, 0.17956, 0.39490", \
                        "0.083434, 0.084846, 0.088721, 0.099430, 0.12895, 0.20922, 0.42451");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050476, 0.048875, 0.044668, 0.033442, 0.0032722, -0.077454, -0.29304", \
                        "0.049251, 0.047649, 0.043435, 0.032203, 0.0020327, -0.078679, -0.29426", \
                        "0.048406, 0.046787, 0.042558, 0.031312, 0.0011432, -0.079565, -0.29514", \
                        "0.048927, 0.047304, 0.043064, 0.031808, 0.0016387, -0.079066, -0.29464", \
                        "0.050806, 0.049179, 0.044926, 0.033662, 0.0034959, -0.077164, -0.29273", \
                        "0.056280, 0.054646, 0.050385, 0.039118, 0.0089577, -0.071728, -0.28722", \
                        "0.074452, 0.072797, 0.068507, 0.057231, 0.027108, -0.053535, -0.26907");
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
                    values ("0.067847, 0.080203, 0.11141, 0.19169, 0.40252, 0.96339, 2.4602", \
                        "0.071883, 0.084197, 0.11538, 0.19581, 0.40682, 0.96781, 2.4646", \
                        "0.080136, 0.092251, 0.12329, 0.20383, 0.41528, 0.97649, 2.4733", \
                        "0.093285, 0.10521, 0.13588, 0.21611, 0.42775, 0.98933, 2.4864", \
                        "0.11196, 0.12370, 0.15373, 0.23314, 0.44425, 1.0060, 2.5033", \
                        "0.13620, 0.14815, 0.17759, 0.25508, 0.46439, 1.0252, 2.5224", \
                        "0.16032, 0.17301, 0.20228, 0.27750, 0.48308, 1.0405, 2.5359");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18476, 0.19068, 0.20401, 0.23189, 0.29044, 0.42806, 0.78790", \
                        "0.18504, 0.19095, 0.20427, 0.23214, 0.29070, 0.42836, 0.78807", \
                        "0.19231, 0.19820, 0.21147, 0.23932, 0.29788, 0.43552, 0.79524", \
                        "0.21140, 0.21731, 0.23054, 0.25836, 0.31691, 0.45458, 0.81446", \
                        "0.24022, 0.24612, 0.25945, 0.28731, 0.34591, 0.48361, 0.84331", \
                        "0.28603, 0.29197, 0.30532, 0.33339, 0.39242, 0.53092, 0.89115", \
                        "0.37860, 0.38485, 0.39890, 0.42847, 0.49010, 0.63126, 0.99291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058839, 0.074645, 0.11678, 0.22986, 0.53279, 1.3417, 3.5020", \
                        "0.058836, 0.074644, 0.11678, 0.22973, 0.53277, 1.3416, 3.5019", \
                        "0.058848, 0.074713, 0.11674, 0.22993, 0.53276, 1.3417, 3.5021", \
                        "0.059975, 0.075526, 0.11709, 0.22990, 0.53280, 1.3417, 3.5021", \
                        "0.062969, 0.077661, 0.11832, 0.23048, 0.53280, 1.3416, 3.5021", \
                        "0.070204, 0.083496, 0.12109, 0.23074, 0.53324, 1.3418, 3.5021", \
                        "0.078673, 0.091141, 0.12651, 0.23188, 0.53360, 1.3424, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030099, 0.034461, 0.045226, 0.071115, 0.13659, 0.31728, 0.81790", \
                        "0.030090, 0.034472, 0.045244, 0.071132, 0.13661, 0.31729, 0.81771", \
                        "0.030084, 0.034493, 0.045231, 0.071134, 0.13663, 0.31727, 0.81769", \
                        "0.030079, 0.034486, 0.045232, 0.071140, 0.13668, 0.31743, 0.81790", \
                        "0.030462, 0.034848, 0.045541, 0.071344, 0.13666, 0.31735, 0.81762", \
                        "0.030558, 0.034982, 0.045788, 0.071773, 0.13753, 0.31855, 0.81782", \
                        "0.033016, 0.037640, 0.048879, 0.075639, 0.14230, 0.32239, 0.81999");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062477, 0.074347, 0.10500, 0.18479, 0.39540, 0.95615, 2.4528", \
                        "0.064845, 0.076655, 0.10750, 0.18775, 0.39880, 0.95983, 2.4567", \
                        "0.070923, 0.082640, 0.11326, 0.19369, 0.40532, 0.96684, 2.4639", \
                        "0.083278, 0.096484, 0.12755, 0.20733, 0.41905, 0.98108, 2.4786", \
                        "0.10784, 0.12290, 0.15956, 0.24466, 0.45390, 1.0147, 2.5121", \
                        "0.16326, 0.18111, 0.22393, 0.32277, 0.54598, 1.0999, 2.5925", \
                        "0.27376, 0.29673, 0.35083, 0.47077, 0.73359, 1.3163, 2.7926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018524, 0.021635, 0.029438, 0.049140, 0.10035, 0.23609, 0.59736", \
                        "0.022491, 0.025478, 0.033201, 0.052900, 0.10413, 0.23986, 0.60130", \
                        "0.029920, 0.033779, 0.042484, 0.061992, 0.11316, 0.24885, 0.61023", \
                        "0.037078, 0.042724, 0.055556, 0.081951, 0.13446, 0.26983, 0.63107", \
                        "0.039620, 0.047814, 0.066616, 0.10561, 0.17924, 0.31894, 0.67946", \
                        "0.025693, 0.037438, 0.064756, 0.12208, 0.23063, 0.42463, 0.79259", \
                        "-0.033148, -0.016646, 0.022123, 0.10495, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057564, 0.073501, 0.11630, 0.22983, 0.53276, 1.3417, 3.5020", \
                        "0.057523, 0.073536, 0.11615, 0.22988, 0.53274, 1.3417, 3.5021", \
                        "0.058076, 0.073781, 0.11612, 0.22982, 0.53271, 1.3416, 3.5021", \
                        "0.069548, 0.082591, 0.12070, 0.22979, 0.53271, 1.3417, 3.5021", \
                        "0.093088, 0.10766, 0.14483, 0.24319, 0.53330, 1.3418, 3.5021", \
                        "0.13400, 0.14912, 0.18907, 0.29369, 0.56165, 1.3422, 3.5021", \
                        "0.21875, 0.23428, 0.27701, 0.38853, 0.67198, 1.3968, 3.5021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017082, 0.020927, 0.030960, 0.057527, 0.12872, 0.31855, 0.82460", \
                        "0.017773, 0.021202, 0.030754, 0.057600, 0.12874, 0.31864, 0.82462", \
                        "0.024825, 0.027662, 0.035231, 0.058696, 0.12879, 0.31862, 0.82445", \
                        "0.038781, 0.042730, 0.052008, 0.072629, 0.13269, 0.31866, 0.82459", \
                        "0.064832, 0.070464, 0.083172, 0.11027, 0.16655, 0.32673, 0.82479", \
                        "0.11519, 0.12357, 0.14181, 0.17925, 0.25343, 0.40220, 0.83739", \
                        "0.21563, 0.22824, 0.25626, 0.31083, 0.41201, 0.60573, 0.99792");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014387, 0.016067, 0.020443, 0.031880, 0.062200, 0.14296, 0.35808", \
                        "0.014139, 0.015817, 0.020224, 0.031736, 0.062129, 0.14293, 0.35807", \
                        "0.013920, 0.015576, 0.019957, 0.031503, 0.061987, 0.14287, 0.35805", \
                        "0.013981, 0.015576, 0.019856, 0.031298, 0.061786, 0.14275, 0.35801", \
                        "0.015704, 0.017118, 0.021062, 0.032024, 0.062042, 0.14278, 0.35803", \
                        "0.021509, 0.022657, 0.026063, 0.036106, 0.064796, 0.14422, 0.35870", \
                        "0.036328, 0.037148, 0.039747, 0.048316, 0.074840, 0.15126, 0.36270");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00073605, -0.00084069, -0.0050651, -0.016370, -0.046586, -0.12730, -0.34284", \
                        "0.00058379, -0.00098372, -0.0051913, -0.016476, -0.046678, -0.12738, -0.34293", \
                        "0.00051141, -0.0010629, -0.0052674, -0.016541, -0.046732, -0.12743, -0.34297", \
                        "0.00088416, -0.00074511, -0.0050376, -0.016404, -0.046662, -0.12740, -0.34297", \
                        "0.0027821, 0.0010197, -0.0035558, -0.015345, -0.046023, -0.12706, -0.34281", \
                        "0.0085973, 0.0066445, 0.0016215, -0.011091, -0.043096, -0.12537, -0.34193", \
                        "0.023635, 0.021462, 0.015855, 0.0018237, -0.032690, -0.11844, -0.33804");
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
                    values ("0.062477, 0.074347, 0.10500, 0.18479, 0.39540, 0.95615, 2.4528", \
                        "0.064845, 0.076655, 0.10750, 0.18775, 0.39880, 0.95983, 2.4567", \
                        "0.070923, 0.082640, 0.11326, 0.19369, 0.40532, 0.96684, 2.4639", \
                        "0.083278, 0.096484, 0.12755, 0.20733, 0.41905, 0.98108, 2.4786", \
                        "0.10784, 0.12290, 0.15956, 0.24466, 0.45390, 1.0147, 2.5121", \
                        "0.16326, 0.18111, 0.22393, 0.32277, 0.54598, 1.0999, 2.5925", \
                        "0.27376, 0.29673, 0.35083, 0.47077, 0.73359, 1.3163, 2.7926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018524, 0.021635, 0.029438, 0.049140, 0.10035, 0.23609, 0.59736", \
                        "0.022491, 0.025478, 0.033201, 0.052900, 0.10413, 0.23986, 0.60130", \
                        "0.029920, 0.033779, 0.042484, 0.061992, 0.11316, 0.24885, 0.61023", \
                        "0.037078, 0.042724, 0.055556, 0.081951, 0.13446, 0.26983, 0.63107", \
                        "0.039620, 0.047814, 0.066616, 0.10561, 0.17924, 0.31894, 0.67946", \
                        "0.025693, 0.037438, 0.064756, 0.12208, 0.23063, 0.42463, 0.79259", \
                        "-0.033148, -0.016646, 0.022123, 0.10495, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057564, 0.073501, 0.11630, 0.22983, 0.53276, 1.3417, 3.5020", \
                        "0.057523, 0.073536, 0.11615, 0.22988, 0.53274, 1.3417, 3.5021", \
                        "0.058076, 0.073781, 0.11612, 0.22982, 0.53271, 1.3416, 3.5021", \
                        "0.069548, 0.082591, 0.12070, 0.22979, 0.53271, 1.3417, 3.5021", \
                        "0.093088, 0.10766, 0.14483, 0.24319, 0.53330, 1.3418, 3.5021", \
                        "0.13400, 0.14912, 0.18907, 0.29369, 0.56165, 1.3422, 3.5021", \
                        "0.21875, 0.23428, 0.27701, 0.38853, 0.67198, 1.3968, 3.5021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017082, 0.020927, 0.030960, 0.057527, 0.12872, 0.31855, 0.82460", \
                        "0.017773, 0.021202, 0.030754, 0.057600, 0.12874, 0.31864, 0.82462", \
                        "0.024825, 0.027662, 0.035231, 0.058696, 0.12879, 0.31862, 0.82445", \
                        "0.038781, 0.042730, 0.052008, 0.072629, 0.13269, 0.31866, 0.82459", \
                        "0.064832, 0.070464, 0.083172, 0.11027, 0.16655, 0.32673, 0.82479", \
                        "0.11519, 0.12357, 0.14181, 0.17925, 0.25343, 0.40220, 0.83739", \
                        "0.21563, 0.22824, 0.25626, 0.31083, 0.41201, 0.60573, 0.99792");
                }
            }
        }
    }
}
