/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v60") {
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
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 2.2967;
        leakage_power () {
            value : 2.6313;
            when : "!A";
        }
        leakage_power () {
            value : 1.9621;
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
            capacitance : 0.0049672;
            rise_capacitance : 0.0049670;
            fall_capacitance : 0.0049675;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13193;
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
                    values ("0.049816, 0.057667, 0.076998, 0.12451, 0.24774, 0.57491, 1.4480", \
                        "0.054833, 0.062616, 0.081914, 0.12948, 0.25276, 0.58000, 1.4531", \
                        "0.066416, 0.074014, 0.093111, 0.14067, 0.26418, 0.59146, 1.4646", \
                        "0.087954, 0.095607, 0.11453, 0.16174, 0.28520, 0.61274, 1.4859", \
                        "0.12366, 0.13193, 0.15112, 0.19783, 0.32076, 0.64819, 1.5216", \
                        "0.18394, 0.19353, 0.21413, 0.26004, 0.38136, 0.70797, 1.5810", \
                        "0.28674, 0.29686, 0.31901, 0.36475, 0.48341, 0.80739, 1.6790");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19133, 0.19756, 0.21124, 0.23954, 0.29827, 0.43585, 0.79545", \
                        "0.19246, 0.19865, 0.21236, 0.24063, 0.29935, 0.43693, 0.79669", \
                        "0.20058, 0.20676, 0.22043, 0.24867, 0.30740, 0.44499, 0.80453", \
                        "0.22397, 0.23014, 0.24380, 0.27203, 0.33073, 0.46829, 0.82800", \
                        "0.26121, 0.26738, 0.28103, 0.30922, 0.36790, 0.50551, 0.86528", \
                        "0.31201, 0.31821, 0.33193, 0.36029, 0.41931, 0.55759, 0.91749", \
                        "0.39496, 0.40123, 0.41515, 0.44391, 0.50369, 0.64266, 1.0036");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027501, 0.036636, 0.060537, 0.12465, 0.29876, 0.76543, 2.0117", \
                        "0.027517, 0.036589, 0.060537, 0.12479, 0.29868, 0.76551, 2.0120", \
                        "0.027726, 0.036778, 0.060572, 0.12463, 0.29885, 0.76537, 2.0121", \
                        "0.030210, 0.038711, 0.061561, 0.12491, 0.29889, 0.76556, 2.0118", \
                        "0.036291, 0.044029, 0.064842, 0.12616, 0.29910, 0.76553, 2.0122", \
                        "0.045564, 0.053189, 0.071792, 0.12831, 0.29925, 0.76562, 2.0121", \
                        "0.053023, 0.061182, 0.079063, 0.13206, 0.29955, 0.76604, 2.0124");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027861, 0.032458, 0.043346, 0.069176, 0.13441, 0.31499, 0.81536", \
                        "0.027870, 0.032432, 0.043361, 0.069183, 0.13441, 0.31504, 0.81552", \
                        "0.027850, 0.032414, 0.043316, 0.069186, 0.13444, 0.31504, 0.81553", \
                        "0.027852, 0.032400, 0.043339, 0.069183, 0.13445, 0.31494, 0.81536", \
                        "0.027857, 0.032418, 0.043358, 0.069143, 0.13442, 0.31502, 0.81551", \
                        "0.028112, 0.032682, 0.043667, 0.069621, 0.13506, 0.31581, 0.81540", \
                        "0.028775, 0.033398, 0.044512, 0.070662, 0.13645, 0.31695, 0.81701");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027560, 0.029253, 0.033709, 0.045259, 0.075607, 0.15643, 0.37206", \
                        "0.027567, 0.029253, 0.033696, 0.045262, 0.075627, 0.15646, 0.37209", \
                        "0.028201, 0.029841, 0.034228, 0.045794, 0.076214, 0.15708, 0.37273", \
                        "0.030475, 0.032042, 0.036307, 0.047774, 0.078199, 0.15912, 0.37480", \
                        "0.036043, 0.037513, 0.041598, 0.052828, 0.083111, 0.16402, 0.37972", \
                        "0.048252, 0.049617, 0.053474, 0.064333, 0.094212, 0.17485, 0.39050", \
                        "0.073224, 0.074480, 0.078183, 0.088659, 0.11786, 0.19780, 0.41309");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046765, 0.045053, 0.040711, 0.029424, -0.00073580, -0.081455, -0.29704", \
                        "0.045751, 0.044037, 0.039685, 0.028397, -0.0017704, -0.082485, -0.29807", \
                        "0.044878, 0.043157, 0.038800, 0.027494, -0.0026779, -0.083388, -0.29897", \
                        "0.044910, 0.043194, 0.038829, 0.027532, -0.0026433, -0.083356, -0.29893", \
                        "0.046196, 0.044476, 0.040112, 0.028782, -0.0013967, -0.082077, -0.29765", \
                        "0.049165, 0.047439, 0.043060, 0.031720, 0.0015395, -0.079148, -0.29470", \
                        "0.057677, 0.055942, 0.051551, 0.040194, 0.010030, -0.070652, -0.28620");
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
                    values ("0.049816, 0.057667, 0.076998, 0.12451, 0.24774, 0.57491, 1.4480", \
                        "0.054833, 0.062616, 0.081914, 0.12948, 0.25276, 0.58000, 1.4531", \
                        "0.066416, 0.074014, 0.093111, 0.14067, 0.26418, 0.59146, 1.4646", \
                        "0.087954, 0.095607, 0.11453, 0.16174, 0.28520, 0.61274, 1.4859", \
                        "0.12366, 0.13193, 0.15112, 0.19783, 0.32076, 0.64819, 1.5216", \
                        "0.18394, 0.19353, 0.21413, 0.26004, 0.38136, 0.70797, 1.5810", \
                        "0.28674, 0.29686, 0.31901, 0.36475, 0.48341, 0.80739, 1.6790");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19133, 0.19756, 0.21124, 0.23954, 0.29827, 0.43585, 0.79545", \
                        "0.19246, 0.19865, 0.21236, 0.24063, 0.29935, 0.43693, 0.79669", \
                        "0.20058, 0.20676, 0.22043, 0.24867, 0.30740, 0.44499, 0.80453", \
                        "0.22397, 0.23014, 0.24380, 0.27203, 0.33073, 0.46829, 0.82800", \
                        "0.26121, 0.26738, 0.28103, 0.30922, 0.36790, 0.50551, 0.86528", \
                        "0.31201, 0.31821, 0.33193, 0.36029, 0.41931, 0.55759, 0.91749", \
                        "0.39496, 0.40123, 0.41515, 0.44391, 0.50369, 0.64266, 1.0036");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027501, 0.036636, 0.060537, 0.12465, 0.29876, 0.76543, 2.0117", \
                        "0.027517, 0.036589, 0.060537, 0.12479, 0.29868, 0.76551, 2.0120", \
                        "0.027726, 0.036778, 0.060572, 0.12463, 0.29885, 0.76537, 2.0121", \
                        "0.030210, 0.038711, 0.061561, 0.12491, 0.29889, 0.76556, 2.0118", \
                        "0.036291, 0.044029, 0.064842, 0.12616, 0.29910, 0.76553, 2.0122", \
                        "0.045564, 0.053189, 0.071792, 0.12831, 0.29925, 0.76562, 2.0121", \
                        "0.053023, 0.061182, 0.079063, 0.13206, 0.29955, 0.76604, 2.0124");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027861, 0.032458, 0.043346, 0.069176, 0.13441, 0.31499, 0.81536", \
                        "0.027870, 0.032432, 0.043361, 0.069183, 0.13441, 0.31504, 0.81552", \
                        "0.027850, 0.032414, 0.043316, 0.069186, 0.13444, 0.31504, 0.81553", \
                        "0.027852, 0.032400, 0.043339, 0.069183, 0.13445, 0.31494, 0.81536", \
                        "0.027857, 0.032418, 0.043358, 0.069143, 0.13442, 0.31502, 0.81551", \
                        "0.028112, 0.032682, 0.043667, 0.069621, 0.13506, 0.31581, 0.81540", \
                        "0.028775, 0.033398, 0.044512, 0.070662, 0.13645, 0.31695, 0.81701");
                }
            }
        }
    }
}
