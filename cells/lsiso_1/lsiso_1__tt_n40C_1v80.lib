/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80") {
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
            capacitance : 0.0046693;
            rise_capacitance : 0.0046691;
            fall_capacitance : 0.0046695;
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
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053267;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.084128, 0.10221, 0.14882, 0.26953, 0.58735, 1.4336, 3.6922", \
                        "0.088508, 0.10646, 0.15306, 0.27409, 0.59234, 1.4388, 3.6974", \
                        "0.098227, 0.11604, 0.16254, 0.28388, 0.60278, 1.4497, 3.7085", \
                        "0.11531, 0.13302, 0.17928, 0.30055, 0.62000, 1.4675, 3.7268", \
                        "0.14361, 0.16123, 0.20730, 0.32835, 0.64787, 1.4961, 3.7559", \
                        "0.19247, 0.21003, 0.25572, 0.37637, 0.69576, 1.5443, 3.8049", \
                        "0.28857, 0.30614, 0.35122, 0.47110, 0.78978, 1.6384, 3.8995");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24220, 0.24930, 0.26418, 0.29303, 0.35026, 0.47882, 0.80888", \
                        "0.24378, 0.25085, 0.26569, 0.29453, 0.35177, 0.48036, 0.81026", \
                        "0.25556, 0.26262, 0.27743, 0.30625, 0.36345, 0.49206, 0.82208", \
                        "0.28896, 0.29598, 0.31080, 0.33957, 0.39679, 0.52538, 0.85543", \
                        "0.36096, 0.36795, 0.38271, 0.41152, 0.46877, 0.59737, 0.92741", \
                        "0.48927, 0.49636, 0.51122, 0.54022, 0.59766, 0.72631, 1.0564", \
                        "0.71729, 0.72433, 0.73911, 0.76797, 0.82536, 0.95430, 1.2852");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067319, 0.089642, 0.14946, 0.30914, 0.73586, 1.8752, 4.9181", \
                        "0.067399, 0.089729, 0.14942, 0.30913, 0.73588, 1.8753, 4.9180", \
                        "0.067375, 0.089748, 0.14951, 0.30927, 0.73579, 1.8752, 4.9179", \
                        "0.067592, 0.089916, 0.14951, 0.30930, 0.73591, 1.8753, 4.9181", \
                        "0.068363, 0.090487, 0.15011, 0.30957, 0.73589, 1.8753, 4.9180", \
                        "0.070297, 0.091747, 0.15051, 0.30977, 0.73612, 1.8753, 4.9181", \
                        "0.077475, 0.095880, 0.15170, 0.31034, 0.73648, 1.8757, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030849, 0.035035, 0.044807, 0.067473, 0.12273, 0.27358, 0.69709", \
                        "0.030916, 0.035056, 0.044832, 0.067491, 0.12274, 0.27358, 0.69710", \
                        "0.030922, 0.035082, 0.044874, 0.067516, 0.12273, 0.27358, 0.69705", \
                        "0.030925, 0.035012, 0.044879, 0.067518, 0.12273, 0.27358, 0.69709", \
                        "0.030937, 0.035079, 0.044845, 0.067515, 0.12274, 0.27354, 0.69710", \
                        "0.031235, 0.035368, 0.045276, 0.068020, 0.12308, 0.27366, 0.69706", \
                        "0.031047, 0.035183, 0.045021, 0.067725, 0.12310, 0.27443, 0.69811");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025347, 0.026826, 0.030611, 0.040414, 0.066257, 0.13502, 0.31629", \
                        "0.025279, 0.026733, 0.030521, 0.040354, 0.066241, 0.13502, 0.31630", \
                        "0.025224, 0.026667, 0.030437, 0.040292, 0.066250, 0.13506, 0.31637", \
                        "0.025806, 0.027233, 0.030982, 0.040849, 0.066843, 0.13570, 0.31710", \
                        "0.027977, 0.029397, 0.033120, 0.042944, 0.068958, 0.13789, 0.31945", \
                        "0.033559, 0.034955, 0.038650, 0.048434, 0.074423, 0.14341, 0.32533", \
                        "0.047200, 0.048565, 0.052183, 0.061913, 0.087833, 0.15685, 0.33938");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043548, 0.042345, 0.039045, 0.029734, 0.0041462, -0.064599, -0.24828", \
                        "0.042343, 0.041145, 0.037830, 0.028500, 0.0029168, -0.065817, -0.24950", \
                        "0.041465, 0.040275, 0.036937, 0.027602, 0.0020051, -0.066714, -0.25033", \
                        "0.040900, 0.039694, 0.036354, 0.027006, 0.0014233, -0.067302, -0.25095", \
                        "0.041109, 0.039900, 0.036546, 0.027207, 0.0016229, -0.067096, -0.25077", \
                        "0.041957, 0.040743, 0.037391, 0.028036, 0.0024547, -0.066258, -0.24992", \
                        "0.044103, 0.042892, 0.039525, 0.030168, 0.0045895, -0.064127, -0.24780");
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
                    values ("0.084128, 0.10221, 0.14882, 0.26953, 0.58735, 1.4336, 3.6922", \
                        "0.088508, 0.10646, 0.15306, 0.27409, 0.59234, 1.4388, 3.6974", \
                        "0.098227, 0.11604, 0.16254, 0.28388, 0.60278, 1.4497, 3.7085", \
                        "0.11531, 0.13302, 0.17928, 0.30055, 0.62000, 1.4675, 3.7268", \
                        "0.14361, 0.16123, 0.20730, 0.32835, 0.64787, 1.4961, 3.7559", \
                        "0.19247, 0.21003, 0.25572, 0.37637, 0.69576, 1.5443, 3.8049", \
                        "0.28857, 0.30614, 0.35122, 0.47110, 0.78978, 1.6384, 3.8995");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24220, 0.24930, 0.26418, 0.29303, 0.35026, 0.47882, 0.80888", \
                        "0.24378, 0.25085, 0.26569, 0.29453, 0.35177, 0.48036, 0.81026", \
                        "0.25556, 0.26262, 0.27743, 0.30625, 0.36345, 0.49206, 0.82208", \
                        "0.28896, 0.29598, 0.31080, 0.33957, 0.39679, 0.52538, 0.85543", \
                        "0.36096, 0.36795, 0.38271, 0.41152, 0.46877, 0.59737, 0.92741", \
                        "0.48927, 0.49636, 0.51122, 0.54022, 0.59766, 0.72631, 1.0564", \
                        "0.71729, 0.72433, 0.73911, 0.76797, 0.82536, 0.95430, 1.2852");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067319, 0.089642, 0.14946, 0.30914, 0.73586, 1.8752, 4.9181", \
                        "0.067399, 0.089729, 0.14942, 0.30913, 0.73588, 1.8753, 4.9180", \
                        "0.067375, 0.089748, 0.14951, 0.30927, 0.73579, 1.8752, 4.9179", \
                        "0.067592, 0.089916, 0.14951, 0.30930, 0.73591, 1.8753, 4.9181", \
                        "0.068363, 0.090487, 0.15011, 0.30957, 0.73589, 1.8753, 4.9180", \
                        "0.070297, 0.091747, 0.15051, 0.30977, 0.73612, 1.8753, 4.9181", \
                        "0.077475, 0.095880, 0.15170, 0.31034, 0.73648, 1.8757, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030849, 0.035035, 0.044807, 0.067473, 0.12273, 0.27358, 0.69709", \
                        "0.030916, 0.035056, 0.044832, 0.067491, 0.12274, 0.27358, 0.69710", \
                        "0.030922, 0.035082, 0.044874, 0.067516, 0.12273, 0.27358, 0.69705", \
                        "0.030925, 0.035012, 0.044879, 0.067518, 0.12273, 0.27358, 0.69709", \
                        "0.030937, 0.035079, 0.044845, 0.067515, 0.12274, 0.27354, 0.69710", \
                        "0.031235, 0.035368, 0.045276, 0.068020, 0.12308, 0.27366, 0.69706", \
                        "0.031047, 0.035183, 0.045021, 0.067725, 0.12310, 0.27443, 0.69811");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079585, 0.097104, 0.14293, 0.26285, 0.58044, 1.4266, 3.6851", \
                        "0.084485, 0.10191, 0.14775, 0.26827, 0.58653, 1.4331, 3.6918", \
                        "0.098462, 0.11562, 0.16110, 0.28156, 0.60046, 1.4478, 3.7069", \
                        "0.12990, 0.14688, 0.19204, 0.31199, 0.63081, 1.4788, 3.7386", \
                        "0.19537, 0.21520, 0.26231, 0.38196, 0.70027, 1.5483, 3.8089", \
                        "0.31755, 0.34571, 0.40828, 0.54277, 0.86165, 1.7094, 3.9704", \
                        "0.53680, 0.58287, 0.68030, 0.86787, 1.2322, 2.0825, 4.3438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015533, 0.018328, 0.025388, 0.043301, 0.089947, 0.21361, 0.54329", \
                        "0.020815, 0.023490, 0.030447, 0.048330, 0.094977, 0.21863, 0.54830", \
                        "0.030778, 0.034417, 0.042416, 0.060160, 0.10676, 0.23039, 0.56006", \
                        "0.044277, 0.049941, 0.062310, 0.086599, 0.13420, 0.25770, 0.58728", \
                        "0.060048, 0.069022, 0.088622, 0.12676, 0.19454, 0.32110, 0.65029", \
                        "0.071034, 0.085554, 0.11727, 0.17839, 0.28513, 0.46270, 0.79635", \
                        "0.051964, 0.076392, 0.12927, 0.22968, 0.40140, 0.68075, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066543, 0.089032, 0.14908, 0.30917, 0.73587, 1.8753, 4.9180", \
                        "0.066498, 0.089120, 0.14921, 0.30907, 0.73575, 1.8752, 4.9181", \
                        "0.066589, 0.089081, 0.14913, 0.30916, 0.73575, 1.8753, 4.9181", \
                        "0.067480, 0.089342, 0.14925, 0.30907, 0.73584, 1.8753, 4.9181", \
                        "0.081599, 0.10084, 0.15490, 0.30928, 0.73591, 1.8753, 4.9179", \
                        "0.11829, 0.13963, 0.19235, 0.32913, 0.73659, 1.8754, 4.9181", \
                        "0.19727, 0.22400, 0.28483, 0.42454, 0.78412, 1.8759, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011487, 0.014726, 0.023174, 0.045548, 0.10548, 0.26589, 0.69446", \
                        "0.012004, 0.014886, 0.022996, 0.045507, 0.10548, 0.26589, 0.69459", \
                        "0.017331, 0.019944, 0.026313, 0.046103, 0.10547, 0.26588, 0.69446", \
                        "0.027786, 0.031679, 0.040233, 0.057265, 0.10788, 0.26592, 0.69455", \
                        "0.046525, 0.052502, 0.065335, 0.090393, 0.13593, 0.27106, 0.69458", \
                        "0.081300, 0.090556, 0.11070, 0.14834, 0.21463, 0.33264, 0.70131", \
                        "0.14717, 0.16251, 0.19488, 0.25289, 0.35237, 0.52143, 0.82981");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098427, 0.011263, 0.014991, 0.024745, 0.050590, 0.11933, 0.30059", \
                        "0.0096737, 0.011095, 0.014844, 0.024624, 0.050520, 0.11930, 0.30059", \
                        "0.0095521, 0.010946, 0.014665, 0.024449, 0.050413, 0.11924, 0.30058", \
                        "0.0094721, 0.010854, 0.014531, 0.024288, 0.050226, 0.11913, 0.30054", \
                        "0.0094177, 0.010790, 0.014445, 0.024158, 0.050053, 0.11898, 0.30055", \
                        "0.0093797, 0.010746, 0.014388, 0.024078, 0.049933, 0.11881, 0.30057", \
                        "0.0093624, 0.010723, 0.014355, 0.024034, 0.049859, 0.11871, 0.30075");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00049914, -0.00084402, -0.0044524, -0.014098, -0.039847, -0.10861, -0.29228", \
                        "0.00039836, -0.00093306, -0.0045246, -0.014162, -0.039914, -0.10867, -0.29236", \
                        "0.00028207, -0.0010479, -0.0046234, -0.014233, -0.039974, -0.10873, -0.29245", \
                        "0.00011820, -0.0011975, -0.0047492, -0.014317, -0.040014, -0.10875, -0.29243", \
                        "-0.000050110, -0.0013663, -0.0049096, -0.014442, -0.040088, -0.10880, -0.29243", \
                        "-0.00011636, -0.0014516, -0.0050217, -0.014571, -0.040191, -0.10886, -0.29247", \
                        "0.000018862, -0.0013440, -0.0049646, -0.014600, -0.040280, -0.10893, -0.29251");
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
                    values ("0.079585, 0.097104, 0.14293, 0.26285, 0.58044, 1.4266, 3.6851", \
                        "0.084485, 0.10191, 0.14775, 0.26827, 0.58653, 1.4331, 3.6918", \
                        "0.098462, 0.11562, 0.16110, 0.28156, 0.60046, 1.4478, 3.7069", \
                        "0.12990, 0.14688, 0.19204, 0.31199, 0.63081, 1.4788, 3.7386", \
                        "0.19537, 0.21520, 0.26231, 0.38196, 0.70027, 1.5483, 3.8089", \
                        "0.31755, 0.34571, 0.40828, 0.54277, 0.86165, 1.7094, 3.9704", \
                        "0.53680, 0.58287, 0.68030, 0.86787, 1.2322, 2.0825, 4.3438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015533, 0.018328, 0.025388, 0.043301, 0.089947, 0.21361, 0.54329", \
                        "0.020815, 0.023490, 0.030447, 0.048330, 0.094977, 0.21863, 0.54830", \
                        "0.030778, 0.034417, 0.042416, 0.060160, 0.10676, 0.23039, 0.56006", \
                        "0.044277, 0.049941, 0.062310, 0.086599, 0.13420, 0.25770, 0.58728", \
                        "0.060048, 0.069022, 0.088622, 0.12676, 0.19454, 0.32110, 0.65029", \
                        "0.071034, 0.085554, 0.11727, 0.17839, 0.28513, 0.46270, 0.79635", \
                        "0.051964, 0.076392, 0.12927, 0.22968, 0.40140, 0.68075, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066543, 0.089032, 0.14908, 0.30917, 0.73587, 1.8753, 4.9180", \
                        "0.066498, 0.089120, 0.14921, 0.30907, 0.73575, 1.8752, 4.9181", \
                        "0.066589, 0.089081, 0.14913, 0.30916, 0.73575, 1.8753, 4.9181", \
                        "0.067480, 0.089342, 0.14925, 0.30907, 0.73584, 1.8753, 4.9181", \
                        "0.081599, 0.10084, 0.15490, 0.30928, 0.73591, 1.8753, 4.9179", \
                        "0.11829, 0.13963, 0.19235, 0.32913, 0.73659, 1.8754, 4.9181", \
                        "0.19727, 0.22400, 0.28483, 0.42454, 0.78412, 1.8759, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011487, 0.014726, 0.023174, 0.045548, 0.10548, 0.26589, 0.69446", \
                        "0.012004, 0.014886, 0.022996, 0.045507, 0.10548, 0.26589, 0.69459", \
                        "0.017331, 0.019944, 0.026313, 0.046103, 0.10547, 0.26588, 0.69446", \
                        "0.027786, 0.031679, 0.040233, 0.057265, 0.10788, 0.26592, 0.69455", \
                        "0.046525, 0.052502, 0.065335, 0.090393, 0.13593, 0.27106, 0.69458", \
                        "0.081300, 0.090556, 0.11070, 0.14834, 0.21463, 0.33264, 0.70131", \
                        "0.14717, 0.16251, 0.19488, 0.25289, 0.35237, 0.52143, 0.82981");
                }
            }
        }
    }
}
