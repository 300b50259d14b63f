/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v80") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.024781;
        leakage_power () {
            value : 0.022888;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022888;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.026188;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.027162;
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
            capacitance : 0.0046491;
            rise_capacitance : 0.0046489;
            fall_capacitance : 0.0046492;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021142;
            rise_capacitance : 0.0021091;
            fall_capacitance : 0.0021193;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053267;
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
                    values ("0.084302, 0.10239, 0.14900, 0.26972, 0.58757, 1.4338, 3.6924", \
                        "0.088702, 0.10667, 0.15325, 0.27429, 0.59254, 1.4390, 3.6976", \
                        "0.098512, 0.11631, 0.16281, 0.28415, 0.60306, 1.4500, 3.7088", \
                        "0.11579, 0.13350, 0.17974, 0.30103, 0.62045, 1.4680, 3.7272", \
                        "0.14438, 0.16200, 0.20806, 0.32911, 0.64864, 1.4969, 3.7567", \
                        "0.19370, 0.21125, 0.25694, 0.37760, 0.69699, 1.5455, 3.8061", \
                        "0.29023, 0.30778, 0.35286, 0.47273, 0.79142, 1.6400, 3.9011");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24408, 0.25119, 0.26620, 0.29530, 0.35282, 0.48160, 0.81169", \
                        "0.24564, 0.25278, 0.26776, 0.29682, 0.35436, 0.48318, 0.81323", \
                        "0.25742, 0.26455, 0.27949, 0.30853, 0.36605, 0.49488, 0.82496", \
                        "0.29079, 0.29790, 0.31286, 0.34186, 0.39937, 0.52820, 0.85832", \
                        "0.36276, 0.36983, 0.38472, 0.41375, 0.47131, 0.60014, 0.93015", \
                        "0.49105, 0.49817, 0.51318, 0.54239, 0.60011, 0.72899, 1.0590", \
                        "0.71889, 0.72600, 0.74092, 0.77000, 0.82771, 0.95687, 1.2878");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067330, 0.089579, 0.14946, 0.30913, 0.73588, 1.8753, 4.9179", \
                        "0.067378, 0.089719, 0.14941, 0.30930, 0.73584, 1.8753, 4.9180", \
                        "0.067336, 0.089749, 0.14957, 0.30931, 0.73581, 1.8753, 4.9180", \
                        "0.067546, 0.089905, 0.14935, 0.30924, 0.73591, 1.8753, 4.9181", \
                        "0.068277, 0.090569, 0.15013, 0.30956, 0.73579, 1.8753, 4.9179", \
                        "0.070246, 0.091786, 0.15048, 0.30977, 0.73621, 1.8754, 4.9181", \
                        "0.077690, 0.095867, 0.15178, 0.31030, 0.73672, 1.8757, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031243, 0.035311, 0.045170, 0.067947, 0.12323, 0.27386, 0.69714", \
                        "0.031232, 0.035387, 0.045239, 0.067970, 0.12322, 0.27383, 0.69714", \
                        "0.031208, 0.035358, 0.045254, 0.067977, 0.12324, 0.27385, 0.69708", \
                        "0.031223, 0.035375, 0.045271, 0.067982, 0.12323, 0.27388, 0.69710", \
                        "0.031237, 0.035417, 0.045234, 0.067969, 0.12323, 0.27384, 0.69714", \
                        "0.031571, 0.035690, 0.045685, 0.068479, 0.12355, 0.27397, 0.69711", \
                        "0.031389, 0.035546, 0.045415, 0.068229, 0.12361, 0.27469, 0.69809");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025353, 0.026826, 0.030612, 0.040409, 0.066267, 0.13503, 0.31630", \
                        "0.025288, 0.026752, 0.030530, 0.040364, 0.066255, 0.13502, 0.31630", \
                        "0.025231, 0.026676, 0.030449, 0.040315, 0.066260, 0.13507, 0.31642", \
                        "0.025825, 0.027252, 0.031009, 0.040853, 0.066861, 0.13572, 0.31712", \
                        "0.028014, 0.029436, 0.033160, 0.042978, 0.068996, 0.13792, 0.31948", \
                        "0.033618, 0.035009, 0.038707, 0.048491, 0.074480, 0.14348, 0.32539", \
                        "0.047261, 0.048620, 0.052240, 0.061969, 0.087892, 0.15691, 0.33943");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043909, 0.042714, 0.039401, 0.030101, 0.0045179, -0.064227, -0.24791", \
                        "0.042720, 0.041520, 0.038200, 0.028876, 0.0032941, -0.065437, -0.24912", \
                        "0.041841, 0.040649, 0.037313, 0.027978, 0.0023999, -0.066304, -0.24996", \
                        "0.041283, 0.040072, 0.036730, 0.027385, 0.0018037, -0.066919, -0.25060", \
                        "0.041490, 0.040280, 0.036923, 0.027589, 0.0020065, -0.066705, -0.25040", \
                        "0.042344, 0.041129, 0.037773, 0.028421, 0.0028443, -0.065866, -0.24953", \
                        "0.044492, 0.043275, 0.039913, 0.030558, 0.0049804, -0.063735, -0.24741");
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
                    values ("0.084302, 0.10239, 0.14900, 0.26972, 0.58757, 1.4338, 3.6924", \
                        "0.088702, 0.10667, 0.15325, 0.27429, 0.59254, 1.4390, 3.6976", \
                        "0.098512, 0.11631, 0.16281, 0.28415, 0.60306, 1.4500, 3.7088", \
                        "0.11579, 0.13350, 0.17974, 0.30103, 0.62045, 1.4680, 3.7272", \
                        "0.14438, 0.16200, 0.20806, 0.32911, 0.64864, 1.4969, 3.7567", \
                        "0.19370, 0.21125, 0.25694, 0.37760, 0.69699, 1.5455, 3.8061", \
                        "0.29023, 0.30778, 0.35286, 0.47273, 0.79142, 1.6400, 3.9011");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24408, 0.25119, 0.26620, 0.29530, 0.35282, 0.48160, 0.81169", \
                        "0.24564, 0.25278, 0.26776, 0.29682, 0.35436, 0.48318, 0.81323", \
                        "0.25742, 0.26455, 0.27949, 0.30853, 0.36605, 0.49488, 0.82496", \
                        "0.29079, 0.29790, 0.31286, 0.34186, 0.39937, 0.52820, 0.85832", \
                        "0.36276, 0.36983, 0.38472, 0.41375, 0.47131, 0.60014, 0.93015", \
                        "0.49105, 0.49817, 0.51318, 0.54239, 0.60011, 0.72899, 1.0590", \
                        "0.71889, 0.72600, 0.74092, 0.77000, 0.82771, 0.95687, 1.2878");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067330, 0.089579, 0.14946, 0.30913, 0.73588, 1.8753, 4.9179", \
                        "0.067378, 0.089719, 0.14941, 0.30930, 0.73584, 1.8753, 4.9180", \
                        "0.067336, 0.089749, 0.14957, 0.30931, 0.73581, 1.8753, 4.9180", \
                        "0.067546, 0.089905, 0.14935, 0.30924, 0.73591, 1.8753, 4.9181", \
                        "0.068277, 0.090569, 0.15013, 0.30956, 0.73579, 1.8753, 4.9179", \
                        "0.070246, 0.091786, 0.15048, 0.30977, 0.73621, 1.8754, 4.9181", \
                        "0.077690, 0.095867, 0.15178, 0.31030, 0.73672, 1.8757, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031243, 0.035311, 0.045170, 0.067947, 0.12323, 0.27386, 0.69714", \
                        "0.031232, 0.035387, 0.045239, 0.067970, 0.12322, 0.27383, 0.69714", \
                        "0.031208, 0.035358, 0.045254, 0.067977, 0.12324, 0.27385, 0.69708", \
                        "0.031223, 0.035375, 0.045271, 0.067982, 0.12323, 0.27388, 0.69710", \
                        "0.031237, 0.035417, 0.045234, 0.067969, 0.12323, 0.27384, 0.69714", \
                        "0.031571, 0.035690, 0.045685, 0.068479, 0.12355, 0.27397, 0.69711", \
                        "0.031389, 0.035546, 0.045415, 0.068229, 0.12361, 0.27469, 0.69809");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079583, 0.097101, 0.14293, 0.26285, 0.58044, 1.4266, 3.6851", \
                        "0.084485, 0.10191, 0.14775, 0.26827, 0.58653, 1.4331, 3.6918", \
                        "0.098463, 0.11562, 0.16110, 0.28156, 0.60046, 1.4478, 3.7069", \
                        "0.12990, 0.14688, 0.19204, 0.31198, 0.63081, 1.4788, 3.7386", \
                        "0.19537, 0.21520, 0.26231, 0.38196, 0.70027, 1.5483, 3.8089", \
                        "0.31755, 0.34571, 0.40828, 0.54277, 0.86165, 1.7094, 3.9704", \
                        "0.53680, 0.58287, 0.68030, 0.86787, 1.2322, 2.0825, 4.3438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015533, 0.018328, 0.025388, 0.043301, 0.089947, 0.21361, 0.54328", \
                        "0.020815, 0.023490, 0.030447, 0.048330, 0.094977, 0.21863, 0.54830", \
                        "0.030778, 0.034417, 0.042416, 0.060160, 0.10676, 0.23039, 0.56006", \
                        "0.044277, 0.049941, 0.062310, 0.086599, 0.13420, 0.25770, 0.58728", \
                        "0.060049, 0.069022, 0.088622, 0.12676, 0.19454, 0.32110, 0.65029", \
                        "0.071034, 0.085554, 0.11727, 0.17839, 0.28513, 0.46270, 0.79635", \
                        "0.051963, 0.076392, 0.12927, 0.22968, 0.40140, 0.68075, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066538, 0.089045, 0.14907, 0.30916, 0.73587, 1.8753, 4.9180", \
                        "0.066497, 0.089118, 0.14920, 0.30907, 0.73575, 1.8752, 4.9181", \
                        "0.066606, 0.089079, 0.14914, 0.30916, 0.73575, 1.8753, 4.9181", \
                        "0.067480, 0.089343, 0.14925, 0.30907, 0.73584, 1.8753, 4.9181", \
                        "0.081599, 0.10084, 0.15490, 0.30928, 0.73591, 1.8753, 4.9179", \
                        "0.11829, 0.13963, 0.19235, 0.32913, 0.73659, 1.8754, 4.9181", \
                        "0.19727, 0.22400, 0.28483, 0.42454, 0.78412, 1.8759, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011486, 0.014724, 0.023174, 0.045548, 0.10548, 0.26589, 0.69445", \
                        "0.012004, 0.014884, 0.022996, 0.045506, 0.10548, 0.26589, 0.69460", \
                        "0.017329, 0.019944, 0.026313, 0.046106, 0.10547, 0.26589, 0.69446", \
                        "0.027785, 0.031678, 0.040233, 0.057265, 0.10788, 0.26592, 0.69455", \
                        "0.046521, 0.052502, 0.065331, 0.090393, 0.13593, 0.27106, 0.69458", \
                        "0.081300, 0.090557, 0.11070, 0.14834, 0.21463, 0.33264, 0.70131", \
                        "0.14717, 0.16251, 0.19488, 0.25289, 0.35237, 0.52143, 0.82981");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098426, 0.011263, 0.014990, 0.024745, 0.050584, 0.11933, 0.30059", \
                        "0.0096737, 0.011095, 0.014844, 0.024624, 0.050520, 0.11930, 0.30059", \
                        "0.0095521, 0.010946, 0.014665, 0.024449, 0.050399, 0.11924, 0.30058", \
                        "0.0094721, 0.010854, 0.014531, 0.024288, 0.050226, 0.11913, 0.30054", \
                        "0.0094177, 0.010790, 0.014440, 0.024157, 0.050053, 0.11897, 0.30055", \
                        "0.0093802, 0.010746, 0.014388, 0.024078, 0.049933, 0.11881, 0.30057", \
                        "0.0093625, 0.010723, 0.014355, 0.024034, 0.049859, 0.11870, 0.30075");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00049917, -0.00084400, -0.0044524, -0.014098, -0.039847, -0.10861, -0.29228", \
                        "0.00039839, -0.00093305, -0.0045246, -0.014162, -0.039914, -0.10867, -0.29236", \
                        "0.00028207, -0.0010479, -0.0046234, -0.014233, -0.039973, -0.10873, -0.29245", \
                        "0.00011819, -0.0011975, -0.0047492, -0.014317, -0.040014, -0.10875, -0.29243", \
                        "-0.000050137, -0.0013663, -0.0049072, -0.014440, -0.040088, -0.10880, -0.29243", \
                        "-0.00011636, -0.0014516, -0.0050217, -0.014571, -0.040192, -0.10886, -0.29247", \
                        "0.000018659, -0.0013442, -0.0049646, -0.014600, -0.040280, -0.10893, -0.29251");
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
                    values ("0.079583, 0.097101, 0.14293, 0.26285, 0.58044, 1.4266, 3.6851", \
                        "0.084485, 0.10191, 0.14775, 0.26827, 0.58653, 1.4331, 3.6918", \
                        "0.098463, 0.11562, 0.16110, 0.28156, 0.60046, 1.4478, 3.7069", \
                        "0.12990, 0.14688, 0.19204, 0.31198, 0.63081, 1.4788, 3.7386", \
                        "0.19537, 0.21520, 0.26231, 0.38196, 0.70027, 1.5483, 3.8089", \
                        "0.31755, 0.34571, 0.40828, 0.54277, 0.86165, 1.7094, 3.9704", \
                        "0.53680, 0.58287, 0.68030, 0.86787, 1.2322, 2.0825, 4.3438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015533, 0.018328, 0.025388, 0.043301, 0.089947, 0.21361, 0.54328", \
                        "0.020815, 0.023490, 0.030447, 0.048330, 0.094977, 0.21863, 0.54830", \
                        "0.030778, 0.034417, 0.042416, 0.060160, 0.10676, 0.23039, 0.56006", \
                        "0.044277, 0.049941, 0.062310, 0.086599, 0.13420, 0.25770, 0.58728", \
                        "0.060049, 0.069022, 0.088622, 0.12676, 0.19454, 0.32110, 0.65029", \
                        "0.071034, 0.085554, 0.11727, 0.17839, 0.28513, 0.46270, 0.79635", \
                        "0.051963, 0.076392, 0.12927, 0.22968, 0.40140, 0.68075, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066538, 0.089045, 0.14907, 0.30916, 0.73587, 1.8753, 4.9180", \
                        "0.066497, 0.089118, 0.14920, 0.30907, 0.73575, 1.8752, 4.9181", \
                        "0.066606, 0.089079, 0.14914, 0.30916, 0.73575, 1.8753, 4.9181", \
                        "0.067480, 0.089343, 0.14925, 0.30907, 0.73584, 1.8753, 4.9181", \
                        "0.081599, 0.10084, 0.15490, 0.30928, 0.73591, 1.8753, 4.9179", \
                        "0.11829, 0.13963, 0.19235, 0.32913, 0.73659, 1.8754, 4.9181", \
                        "0.19727, 0.22400, 0.28483, 0.42454, 0.78412, 1.8759, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011486, 0.014724, 0.023174, 0.045548, 0.10548, 0.26589, 0.69445", \
                        "0.012004, 0.014884, 0.022996, 0.045506, 0.10548, 0.26589, 0.69460", \
                        "0.017329, 0.019944, 0.026313, 0.046106, 0.10547, 0.26589, 0.69446", \
                        "0.027785, 0.031678, 0.040233, 0.057265, 0.10788, 0.26592, 0.69455", \
                        "0.046521, 0.052502, 0.065331, 0.090393, 0.13593, 0.27106, 0.69458", \
                        "0.081300, 0.090557, 0.11070, 0.14834, 0.21463, 0.33264, 0.70131", \
                        "0.14717, 0.16251, 0.19488, 0.25289, 0.35237, 0.52143, 0.82981");
                }
            }
        }
    }
}
