/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v40") {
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
    operating_conditions ("ff_125C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.40322;
        leakage_power () {
            value : 0.70648;
            when : "!A";
        }
        leakage_power () {
            value : 0.099948;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0020360;
            rise_capacitance : 0.0020350;
            fall_capacitance : 0.0020370;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10851;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053702, 0.062732, 0.085136, 0.14284, 0.29558, 0.70308, 1.7912", \
                        "0.057191, 0.066169, 0.088594, 0.14640, 0.29924, 0.70677, 1.7950", \
                        "0.064345, 0.073277, 0.095735, 0.15385, 0.30683, 0.71443, 1.8026", \
                        "0.071167, 0.080368, 0.10331, 0.16169, 0.31490, 0.72261, 1.8108", \
                        "0.068911, 0.078497, 0.10159, 0.16032, 0.31434, 0.72221, 1.8106", \
                        "0.033978, 0.045124, 0.069594, 0.12833, 0.28232, 0.69123, 1.7795", \
                        "-0.095916, -0.080871, -0.050969, 0.010390, 0.16425, 0.57282, 1.6623");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087648, 0.095215, 0.11214, 0.15089, 0.24886, 0.50905, 1.2036", \
                        "0.092815, 0.10035, 0.11727, 0.15601, 0.25401, 0.51422, 1.2087", \
                        "0.10707, 0.11456, 0.13145, 0.17022, 0.26829, 0.52846, 1.2230", \
                        "0.14274, 0.15018, 0.16703, 0.20592, 0.30414, 0.56444, 1.2590", \
                        "0.22145, 0.22951, 0.24727, 0.28667, 0.38509, 0.64540, 1.3400", \
                        "0.36535, 0.37515, 0.39576, 0.43870, 0.53930, 0.79979, 1.4942", \
                        "0.63589, 0.64873, 0.67456, 0.72375, 0.82774, 1.0899, 1.7849");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026647, 0.037611, 0.067700, 0.14880, 0.36551, 0.94414, 2.4895", \
                        "0.026681, 0.037658, 0.067677, 0.14873, 0.36566, 0.94414, 2.4899", \
                        "0.027019, 0.037812, 0.067735, 0.14873, 0.36566, 0.94428, 2.4897", \
                        "0.028865, 0.039500, 0.068934, 0.14917, 0.36552, 0.94418, 2.4896", \
                        "0.032467, 0.042250, 0.070367, 0.15049, 0.36629, 0.94433, 2.4897", \
                        "0.041584, 0.050027, 0.075127, 0.15162, 0.36773, 0.94554, 2.4899", \
                        "0.059480, 0.068630, 0.089994, 0.15801, 0.36853, 0.94656, 2.4913");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022441, 0.029143, 0.046548, 0.093708, 0.22458, 0.57863, 1.5247", \
                        "0.022445, 0.029162, 0.046550, 0.093743, 0.22459, 0.57876, 1.5252", \
                        "0.022484, 0.029186, 0.046579, 0.093765, 0.22454, 0.57864, 1.5250", \
                        "0.022677, 0.029343, 0.046715, 0.093771, 0.22456, 0.57873, 1.5252", \
                        "0.026136, 0.032758, 0.049166, 0.094746, 0.22474, 0.57863, 1.5247", \
                        "0.035026, 0.041716, 0.058168, 0.10201, 0.22812, 0.57915, 1.5247", \
                        "0.050159, 0.057719, 0.074492, 0.11562, 0.23513, 0.58308, 1.5264");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0037376, 0.0046414, 0.0069099, 0.012786, 0.028379, 0.069993, 0.18112", \
                        "0.0036265, 0.0045193, 0.0068007, 0.012693, 0.028289, 0.069900, 0.18103", \
                        "0.0034206, 0.0043106, 0.0065929, 0.012511, 0.028130, 0.069775, 0.18088", \
                        "0.0032257, 0.0040908, 0.0063643, 0.012298, 0.027956, 0.069587, 0.18072", \
                        "0.0031194, 0.0039715, 0.0062271, 0.012162, 0.027829, 0.069504, 0.18064", \
                        "0.0033202, 0.0041542, 0.0063799, 0.012298, 0.027969, 0.069667, 0.18083", \
                        "0.0042661, 0.0050795, 0.0072679, 0.013145, 0.028800, 0.070507, 0.18169");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0082049, 0.0074801, 0.0054311, -0.00029950, -0.015840, -0.057447, -0.16854", \
                        "0.0080036, 0.0072768, 0.0052263, -0.00050227, -0.016022, -0.057641, -0.16876", \
                        "0.0078116, 0.0070778, 0.0050190, -0.00070542, -0.016235, -0.057841, -0.16889", \
                        "0.0076588, 0.0068973, 0.0048569, -0.00086007, -0.016355, -0.057928, -0.16911", \
                        "0.0076185, 0.0068538, 0.0047768, -0.00092006, -0.016385, -0.057930, -0.16906", \
                        "0.0078913, 0.0071038, 0.0049960, -0.00070682, -0.016150, -0.057671, -0.16875", \
                        "0.0089101, 0.0080907, 0.0059387, 0.00019617, -0.015251, -0.056748, -0.16780");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "";
                sdf_cond : "";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053702, 0.062732, 0.085136, 0.14284, 0.29558, 0.70308, 1.7912", \
                        "0.057191, 0.066169, 0.088594, 0.14640, 0.29924, 0.70677, 1.7950", \
                        "0.064345, 0.073277, 0.095735, 0.15385, 0.30683, 0.71443, 1.8026", \
                        "0.071167, 0.080368, 0.10331, 0.16169, 0.31490, 0.72261, 1.8108", \
                        "0.068911, 0.078497, 0.10159, 0.16032, 0.31434, 0.72221, 1.8106", \
                        "0.033978, 0.045124, 0.069594, 0.12833, 0.28232, 0.69123, 1.7795", \
                        "-0.095916, -0.080871, -0.050969, 0.010390, 0.16425, 0.57282, 1.6623");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087648, 0.095215, 0.11214, 0.15089, 0.24886, 0.50905, 1.2036", \
                        "0.092815, 0.10035, 0.11727, 0.15601, 0.25401, 0.51422, 1.2087", \
                        "0.10707, 0.11456, 0.13145, 0.17022, 0.26829, 0.52846, 1.2230", \
                        "0.14274, 0.15018, 0.16703, 0.20592, 0.30414, 0.56444, 1.2590", \
                        "0.22145, 0.22951, 0.24727, 0.28667, 0.38509, 0.64540, 1.3400", \
                        "0.36535, 0.37515, 0.39576, 0.43870, 0.53930, 0.79979, 1.4942", \
                        "0.63589, 0.64873, 0.67456, 0.72375, 0.82774, 1.0899, 1.7849");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026647, 0.037611, 0.067700, 0.14880, 0.36551, 0.94414, 2.4895", \
                        "0.026681, 0.037658, 0.067677, 0.14873, 0.36566, 0.94414, 2.4899", \
                        "0.027019, 0.037812, 0.067735, 0.14873, 0.36566, 0.94428, 2.4897", \
                        "0.028865, 0.039500, 0.068934, 0.14917, 0.36552, 0.94418, 2.4896", \
                        "0.032467, 0.042250, 0.070367, 0.15049, 0.36629, 0.94433, 2.4897", \
                        "0.041584, 0.050027, 0.075127, 0.15162, 0.36773, 0.94554, 2.4899", \
                        "0.059480, 0.068630, 0.089994, 0.15801, 0.36853, 0.94656, 2.4913");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022441, 0.029143, 0.046548, 0.093708, 0.22458, 0.57863, 1.5247", \
                        "0.022445, 0.029162, 0.046550, 0.093743, 0.22459, 0.57876, 1.5252", \
                        "0.022484, 0.029186, 0.046579, 0.093765, 0.22454, 0.57864, 1.5250", \
                        "0.022677, 0.029343, 0.046715, 0.093771, 0.22456, 0.57873, 1.5252", \
                        "0.026136, 0.032758, 0.049166, 0.094746, 0.22474, 0.57863, 1.5247", \
                        "0.035026, 0.041716, 0.058168, 0.10201, 0.22812, 0.57915, 1.5247", \
                        "0.050159, 0.057719, 0.074492, 0.11562, 0.23513, 0.58308, 1.5264");
                }
            }
        }
    }
}
