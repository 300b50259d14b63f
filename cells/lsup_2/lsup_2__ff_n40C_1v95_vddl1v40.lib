/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v40") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v40";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.039080;
        leakage_power () {
            value : 0.047782;
            when : "!A";
        }
        leakage_power () {
            value : 0.030379;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0046782;
            rise_capacitance : 0.0046780;
            fall_capacitance : 0.0046785;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.24714;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.056300, 0.061405, 0.074866, 0.10995, 0.20639, 0.48385, 1.2901", \
                        "0.062436, 0.067540, 0.080994, 0.11605, 0.21249, 0.49000, 1.2962", \
                        "0.077127, 0.082205, 0.095567, 0.13050, 0.22701, 0.50457, 1.3110", \
                        "0.11198, 0.11700, 0.13016, 0.16483, 0.26131, 0.53911, 1.3457", \
                        "0.18138, 0.18727, 0.20124, 0.23583, 0.33194, 0.60985, 1.4166", \
                        "0.31585, 0.32342, 0.34032, 0.37596, 0.47135, 0.74888, 1.5558", \
                        "0.58997, 0.59925, 0.62027, 0.65969, 0.75400, 1.0305, 1.8371");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26282, 0.26767, 0.27912, 0.30276, 0.34909, 0.45022, 0.71554", \
                        "0.26728, 0.27213, 0.28358, 0.30723, 0.35357, 0.45471, 0.72004", \
                        "0.28133, 0.28617, 0.29758, 0.32121, 0.36754, 0.46866, 0.73399", \
                        "0.31872, 0.32360, 0.33499, 0.35860, 0.40493, 0.50599, 0.77141", \
                        "0.41001, 0.41484, 0.42626, 0.44984, 0.49613, 0.59725, 0.86262", \
                        "0.60829, 0.61312, 0.62454, 0.64811, 0.69438, 0.79542, 1.0608", \
                        "0.98570, 0.99057, 1.0020, 1.0256, 1.0720, 1.1733, 1.4387");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021173, 0.026549, 0.042271, 0.088264, 0.22598, 0.63010, 1.8076", \
                        "0.021174, 0.026548, 0.042217, 0.088307, 0.22603, 0.63001, 1.8077", \
                        "0.021163, 0.026535, 0.042249, 0.088262, 0.22607, 0.63020, 1.8078", \
                        "0.022077, 0.027162, 0.042532, 0.088247, 0.22587, 0.63018, 1.8077", \
                        "0.028653, 0.033056, 0.046286, 0.089441, 0.22620, 0.63018, 1.8078", \
                        "0.039166, 0.043828, 0.055617, 0.093041, 0.22626, 0.63034, 1.8078", \
                        "0.052498, 0.058257, 0.070381, 0.10126, 0.22717, 0.63075, 1.8081");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027973, 0.031003, 0.038474, 0.055173, 0.096181, 0.21280, 0.56879", \
                        "0.027949, 0.031010, 0.038472, 0.055200, 0.096197, 0.21275, 0.56881", \
                        "0.027964, 0.030975, 0.038461, 0.055170, 0.096183, 0.21274, 0.56879", \
                        "0.027938, 0.030998, 0.038457, 0.055169, 0.096197, 0.21274, 0.56867", \
                        "0.027940, 0.030961, 0.038448, 0.055158, 0.096176, 0.21271, 0.56871", \
                        "0.027896, 0.030921, 0.038411, 0.055134, 0.096187, 0.21269, 0.56873", \
                        "0.027970, 0.031034, 0.038536, 0.055325, 0.096367, 0.21303, 0.56902");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033031, 0.034927, 0.040489, 0.056430, 0.10176, 0.23257, 0.61282", \
                        "0.033038, 0.034930, 0.040485, 0.056417, 0.10175, 0.23258, 0.61283", \
                        "0.033358, 0.035240, 0.040749, 0.056621, 0.10199, 0.23287, 0.61315", \
                        "0.035315, 0.037145, 0.042552, 0.058299, 0.10368, 0.23469, 0.61507", \
                        "0.040770, 0.042511, 0.047747, 0.063265, 0.10851, 0.23961, 0.62011", \
                        "0.052403, 0.054015, 0.059006, 0.074217, 0.11914, 0.25011, 0.63073", \
                        "0.075987, 0.077445, 0.082157, 0.096964, 0.14136, 0.27188, 0.65244");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.049113, 0.047216, 0.041956, 0.026928, -0.017366, -0.14764, -0.52771", \
                        "0.048487, 0.046587, 0.041328, 0.026296, -0.018002, -0.14827, -0.52834", \
                        "0.047810, 0.045899, 0.040632, 0.025602, -0.018713, -0.14898, -0.52904", \
                        "0.047231, 0.045326, 0.040058, 0.025020, -0.019301, -0.14957, -0.52963", \
                        "0.046962, 0.045060, 0.039785, 0.024746, -0.019588, -0.14985, -0.52991", \
                        "0.048948, 0.047049, 0.041783, 0.026723, -0.017606, -0.14786, -0.52792", \
                        "0.053319, 0.051425, 0.046140, 0.031073, -0.013266, -0.14351, -0.52355");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.056300, 0.061405, 0.074866, 0.10995, 0.20639, 0.48385, 1.2901", \
                        "0.062436, 0.067540, 0.080994, 0.11605, 0.21249, 0.49000, 1.2962", \
                        "0.077127, 0.082205, 0.095567, 0.13050, 0.22701, 0.50457, 1.3110", \
                        "0.11198, 0.11700, 0.13016, 0.16483, 0.26131, 0.53911, 1.3457", \
                        "0.18138, 0.18727, 0.20124, 0.23583, 0.33194, 0.60985, 1.4166", \
                        "0.31585, 0.32342, 0.34032, 0.37596, 0.47135, 0.74888, 1.5558", \
                        "0.58997, 0.59925, 0.62027, 0.65969, 0.75400, 1.0305, 1.8371");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26282, 0.26767, 0.27912, 0.30276, 0.34909, 0.45022, 0.71554", \
                        "0.26728, 0.27213, 0.28358, 0.30723, 0.35357, 0.45471, 0.72004", \
                        "0.28133, 0.28617, 0.29758, 0.32121, 0.36754, 0.46866, 0.73399", \
                        "0.31872, 0.32360, 0.33499, 0.35860, 0.40493, 0.50599, 0.77141", \
                        "0.41001, 0.41484, 0.42626, 0.44984, 0.49613, 0.59725, 0.86262", \
                        "0.60829, 0.61312, 0.62454, 0.64811, 0.69438, 0.79542, 1.0608", \
                        "0.98570, 0.99057, 1.0020, 1.0256, 1.0720, 1.1733, 1.4387");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021173, 0.026549, 0.042271, 0.088264, 0.22598, 0.63010, 1.8076", \
                        "0.021174, 0.026548, 0.042217, 0.088307, 0.22603, 0.63001, 1.8077", \
                        "0.021163, 0.026535, 0.042249, 0.088262, 0.22607, 0.63020, 1.8078", \
                        "0.022077, 0.027162, 0.042532, 0.088247, 0.22587, 0.63018, 1.8077", \
                        "0.028653, 0.033056, 0.046286, 0.089441, 0.22620, 0.63018, 1.8078", \
                        "0.039166, 0.043828, 0.055617, 0.093041, 0.22626, 0.63034, 1.8078", \
                        "0.052498, 0.058257, 0.070381, 0.10126, 0.22717, 0.63075, 1.8081");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027973, 0.031003, 0.038474, 0.055173, 0.096181, 0.21280, 0.56879", \
                        "0.027949, 0.031010, 0.038472, 0.055200, 0.096197, 0.21275, 0.56881", \
                        "0.027964, 0.030975, 0.038461, 0.055170, 0.096183, 0.21274, 0.56879", \
                        "0.027938, 0.030998, 0.038457, 0.055169, 0.096197, 0.21274, 0.56867", \
                        "0.027940, 0.030961, 0.038448, 0.055158, 0.096176, 0.21271, 0.56871", \
                        "0.027896, 0.030921, 0.038411, 0.055134, 0.096187, 0.21269, 0.56873", \
                        "0.027970, 0.031034, 0.038536, 0.055325, 0.096367, 0.21303, 0.56902");
                }
            }
        }
    }
}
