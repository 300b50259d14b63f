/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v00") {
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
    operating_conditions ("ff_125C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 1.9104;
        leakage_power () {
            value : 2.5428;
            when : "!A";
        }
        leakage_power () {
            value : 1.2780;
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
            capacitance : 0.0048105;
            rise_capacitance : 0.0048116;
            fall_capacitance : 0.0048094;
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
                    values ("0.13557, 0.14636, 0.17020, 0.21867, 0.34070, 0.66742, 1.5403", \
                        "0.14296, 0.15379, 0.17757, 0.22602, 0.34807, 0.67478, 1.5477", \
                        "0.16047, 0.17120, 0.19500, 0.24344, 0.36546, 0.69222, 1.5651", \
                        "0.20291, 0.21363, 0.23739, 0.28571, 0.40765, 0.73441, 1.6074", \
                        "0.30816, 0.31874, 0.34215, 0.39004, 0.51155, 0.83813, 1.7112", \
                        "0.56320, 0.57322, 0.59529, 0.64175, 0.76169, 1.0868, 1.9592", \
                        "1.1206, 1.1309, 1.1537, 1.2000, 1.3176, 1.6396, 2.5096");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42122, 0.42742, 0.44108, 0.46941, 0.52833, 0.66602, 1.0258", \
                        "0.42533, 0.43154, 0.44521, 0.47357, 0.53250, 0.67019, 1.0299", \
                        "0.43676, 0.44296, 0.45665, 0.48497, 0.54393, 0.68166, 1.0414", \
                        "0.46783, 0.47398, 0.48766, 0.51600, 0.57488, 0.71261, 1.0723", \
                        "0.54654, 0.55271, 0.56639, 0.59470, 0.65356, 0.79116, 1.1509", \
                        "0.73256, 0.73874, 0.75243, 0.78080, 0.83966, 0.97730, 1.3368", \
                        "1.0688, 1.0750, 1.0887, 1.1170, 1.1761, 1.3139, 1.6736");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052065, 0.060781, 0.079576, 0.13216, 0.29956, 0.76581, 2.0122", \
                        "0.052061, 0.060738, 0.079529, 0.13211, 0.29954, 0.76575, 2.0122", \
                        "0.051925, 0.060769, 0.079523, 0.13201, 0.29952, 0.76580, 2.0125", \
                        "0.051897, 0.060581, 0.079422, 0.13212, 0.29962, 0.76563, 2.0123", \
                        "0.050962, 0.059678, 0.078722, 0.13199, 0.29945, 0.76587, 2.0120", \
                        "0.049504, 0.057643, 0.076890, 0.13148, 0.29952, 0.76553, 2.0121", \
                        "0.055405, 0.063637, 0.082090, 0.13406, 0.29979, 0.76575, 2.0126");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028384, 0.032949, 0.043802, 0.069512, 0.13448, 0.31497, 0.81554", \
                        "0.028396, 0.032949, 0.043799, 0.069497, 0.13455, 0.31498, 0.81513", \
                        "0.028413, 0.032951, 0.043796, 0.069509, 0.13456, 0.31497, 0.81517", \
                        "0.028401, 0.032958, 0.043852, 0.069522, 0.13459, 0.31497, 0.81532", \
                        "0.028407, 0.032959, 0.043808, 0.069522, 0.13457, 0.31497, 0.81547", \
                        "0.028410, 0.032967, 0.043837, 0.069530, 0.13456, 0.31503, 0.81515", \
                        "0.028647, 0.033193, 0.044071, 0.069731, 0.13480, 0.31519, 0.81504");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038696, 0.040009, 0.043868, 0.054857, 0.084932, 0.16568, 0.38129", \
                        "0.038658, 0.039974, 0.043831, 0.054815, 0.084893, 0.16564, 0.38125", \
                        "0.038816, 0.040116, 0.043974, 0.054957, 0.085029, 0.16578, 0.38140", \
                        "0.039845, 0.041157, 0.045017, 0.055971, 0.086009, 0.16678, 0.38240", \
                        "0.044134, 0.045456, 0.049303, 0.060200, 0.090132, 0.17084, 0.38650", \
                        "0.057595, 0.058904, 0.062671, 0.073327, 0.10285, 0.18320, 0.39869", \
                        "0.086102, 0.087337, 0.091002, 0.10137, 0.13030, 0.20979, 0.42471");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052225, 0.050489, 0.046067, 0.034709, 0.0045727, -0.076090, -0.29167", \
                        "0.051839, 0.050089, 0.045681, 0.034327, 0.0041946, -0.076472, -0.29206", \
                        "0.051249, 0.049505, 0.045093, 0.033728, 0.0036063, -0.077059, -0.29265", \
                        "0.050589, 0.048831, 0.044425, 0.033064, 0.0029281, -0.077734, -0.29331", \
                        "0.049997, 0.048244, 0.043835, 0.032475, 0.0023442, -0.078318, -0.29389", \
                        "0.051638, 0.049890, 0.045484, 0.034139, 0.0039899, -0.076669, -0.29223", \
                        "0.058228, 0.056483, 0.052043, 0.040672, 0.010543, -0.070078, -0.28561");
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
                    values ("0.13557, 0.14636, 0.17020, 0.21867, 0.34070, 0.66742, 1.5403", \
                        "0.14296, 0.15379, 0.17757, 0.22602, 0.34807, 0.67478, 1.5477", \
                        "0.16047, 0.17120, 0.19500, 0.24344, 0.36546, 0.69222, 1.5651", \
                        "0.20291, 0.21363, 0.23739, 0.28571, 0.40765, 0.73441, 1.6074", \
                        "0.30816, 0.31874, 0.34215, 0.39004, 0.51155, 0.83813, 1.7112", \
                        "0.56320, 0.57322, 0.59529, 0.64175, 0.76169, 1.0868, 1.9592", \
                        "1.1206, 1.1309, 1.1537, 1.2000, 1.3176, 1.6396, 2.5096");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42122, 0.42742, 0.44108, 0.46941, 0.52833, 0.66602, 1.0258", \
                        "0.42533, 0.43154, 0.44521, 0.47357, 0.53250, 0.67019, 1.0299", \
                        "0.43676, 0.44296, 0.45665, 0.48497, 0.54393, 0.68166, 1.0414", \
                        "0.46783, 0.47398, 0.48766, 0.51600, 0.57488, 0.71261, 1.0723", \
                        "0.54654, 0.55271, 0.56639, 0.59470, 0.65356, 0.79116, 1.1509", \
                        "0.73256, 0.73874, 0.75243, 0.78080, 0.83966, 0.97730, 1.3368", \
                        "1.0688, 1.0750, 1.0887, 1.1170, 1.1761, 1.3139, 1.6736");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052065, 0.060781, 0.079576, 0.13216, 0.29956, 0.76581, 2.0122", \
                        "0.052061, 0.060738, 0.079529, 0.13211, 0.29954, 0.76575, 2.0122", \
                        "0.051925, 0.060769, 0.079523, 0.13201, 0.29952, 0.76580, 2.0125", \
                        "0.051897, 0.060581, 0.079422, 0.13212, 0.29962, 0.76563, 2.0123", \
                        "0.050962, 0.059678, 0.078722, 0.13199, 0.29945, 0.76587, 2.0120", \
                        "0.049504, 0.057643, 0.076890, 0.13148, 0.29952, 0.76553, 2.0121", \
                        "0.055405, 0.063637, 0.082090, 0.13406, 0.29979, 0.76575, 2.0126");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028384, 0.032949, 0.043802, 0.069512, 0.13448, 0.31497, 0.81554", \
                        "0.028396, 0.032949, 0.043799, 0.069497, 0.13455, 0.31498, 0.81513", \
                        "0.028413, 0.032951, 0.043796, 0.069509, 0.13456, 0.31497, 0.81517", \
                        "0.028401, 0.032958, 0.043852, 0.069522, 0.13459, 0.31497, 0.81532", \
                        "0.028407, 0.032959, 0.043808, 0.069522, 0.13457, 0.31497, 0.81547", \
                        "0.028410, 0.032967, 0.043837, 0.069530, 0.13456, 0.31503, 0.81515", \
                        "0.028647, 0.033193, 0.044071, 0.069731, 0.13480, 0.31519, 0.81504");
                }
            }
        }
    }
}
