/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.040095;
        leakage_power () {
            value : 0.080179;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.080179;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.049137;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.031063;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.031063;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.049137;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.00000012685;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000075265;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0052201;
            rise_capacitance : 0.0052199;
            fall_capacitance : 0.0052202;
            max_transition : 0.82700;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0055489;
            rise_capacitance : 0.0055492;
            fall_capacitance : 0.0055485;
            max_transition : 0.83312;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0023605;
            rise_capacitance : 0.0023605;
            fall_capacitance : 0.0023605;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0024342;
            rise_capacitance : 0.0024341;
            fall_capacitance : 0.0024343;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.089996;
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
                    values ("0.014126, 0.017534, 0.027095, 0.053617, 0.12549, 0.31801, 0.83237", \
                        "0.016063, 0.019276, 0.027851, 0.053054, 0.12409, 0.31628, 0.83048", \
                        "0.018399, 0.022553, 0.032622, 0.055381, 0.12265, 0.31298, 0.82638", \
                        "0.019915, 0.024559, 0.036828, 0.065788, 0.12750, 0.30877, 0.81837", \
                        "0.020940, 0.025913, 0.039170, 0.073020, 0.15164, 0.31688, 0.80713", \
                        "0.021639, 0.026963, 0.040855, 0.076777, 0.16827, 0.37489, 0.81721", \
                        "0.022143, 0.027664, 0.042203, 0.079894, 0.17622, 0.41979, 0.95350");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012672, 0.015429, 0.022762, 0.042419, 0.095065, 0.23569, 0.61142", \
                        "0.016113, 0.018891, 0.025900, 0.045129, 0.097525, 0.23805, 0.61375", \
                        "0.020520, 0.024556, 0.033685, 0.052752, 0.10383, 0.24373, 0.61912", \
                        "0.023839, 0.029266, 0.042252, 0.069499, 0.12137, 0.25805, 0.63198", \
                        "0.025104, 0.031472, 0.047854, 0.085645, 0.16023, 0.29756, 0.66451", \
                        "0.024170, 0.030841, 0.048753, 0.094703, 0.19764, 0.39197, 0.75263", \
                        "0.023240, 0.029439, 0.046440, 0.094201, 0.21829, 0.48838, 0.98181");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036841, 0.045290, 0.068986, 0.13552, 0.31523, 0.79476, 2.0755", \
                        "0.045113, 0.052470, 0.074016, 0.13693, 0.31524, 0.79477, 2.0755", \
                        "0.071721, 0.077261, 0.094263, 0.14949, 0.31726, 0.79477, 2.0755", \
                        "0.14247, 0.14672, 0.15787, 0.19932, 0.34548, 0.79750, 2.0757", \
                        "0.30294, 0.30838, 0.32172, 0.35119, 0.45893, 0.85568, 2.0779", \
                        "0.67022, 0.67567, 0.69052, 0.72814, 0.80837, 1.1048, 2.1914", \
                        "1.5188, 1.5239, 1.5377, 1.5766, 1.6774, 1.8927, 2.7276");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017035, 0.021094, 0.032535, 0.064030, 0.14829, 0.37361, 0.97552", \
                        "0.021936, 0.024876, 0.034382, 0.064125, 0.14841, 0.37346, 0.97563", \
                        "0.043692, 0.043781, 0.047747, 0.070214, 0.14833, 0.37368, 0.97569", \
                        "0.10721, 0.10498, 0.10177, 0.10547, 0.16242, 0.37364, 0.97560", \
                        "0.26484, 0.26074, 0.25134, 0.23756, 0.24384, 0.40088, 0.97609", \
                        "0.63280, 0.62821, 0.61630, 0.58829, 0.54842, 0.57611, 1.0230", \
                        "1.4818, 1.4771, 1.4647, 1.4323, 1.3565, 1.2587, 1.3859");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046430, -0.0062304, -0.010471, -0.021793, -0.052029, -0.13276, -0.34836", \
                        "-0.0046435, -0.0062311, -0.010471, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046436, -0.0062313, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046433, -0.0062318, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046434, -0.0062325, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046438, -0.0062319, -0.010472, -0.021795, -0.052029, -0.13277, -0.34836", \
                        "-0.0046444, -0.0062323, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0027457, 0.0011571, -0.0030829, -0.014405, -0.044639, -0.12538, -0.34097", \
                        "0.0027460, 0.0011577, -0.0030823, -0.014405, -0.044639, -0.12538, -0.34097", \
                        "0.0027459, 0.0011584, -0.0030820, -0.014404, -0.044639, -0.12538, -0.34097", \
                        "0.0027460, 0.0011581, -0.0030820, -0.014404, -0.044639, -0.12538, -0.34097", \
                        "0.0027462, 0.0011573, -0.0030826, -0.014404, -0.044639, -0.12538, -0.34097", \
                        "0.0027463, 0.0011586, -0.0030821, -0.014404, -0.044639, -0.12537, -0.34097", \
                        "0.0027468, 0.0011588, -0.0030817, -0.014404, -0.044639, -0.12538, -0.34097");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014115, 0.017516, 0.027092, 0.053617, 0.12544, 0.31801, 0.83237", \
                        "0.016062, 0.019275, 0.027851, 0.053039, 0.12409, 0.31628, 0.83032", \
                        "0.018399, 0.022553, 0.032621, 0.055381, 0.12264, 0.31291, 0.82630", \
                        "0.019915, 0.024559, 0.036828, 0.065788, 0.12750, 0.30877, 0.81837", \
                        "0.020940, 0.025913, 0.039167, 0.073020, 0.15164, 0.31688, 0.80668", \
                        "0.021639, 0.026963, 0.040855, 0.076777, 0.16827, 0.37488, 0.81690", \
                        "0.022143, 0.027664, 0.042203, 0.079894, 0.17622, 0.41979, 0.95350");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012672, 0.015429, 0.022762, 0.042419, 0.095065, 0.23565, 0.61142", \
                        "0.016113, 0.018891, 0.025900, 0.045129, 0.097524, 0.23803, 0.61349", \
                        "0.020520, 0.024556, 0.033685, 0.052752, 0.10383, 0.24373, 0.61891", \
                        "0.023839, 0.029266, 0.042252, 0.069499, 0.12137, 0.25805, 0.63198", \
                        "0.025104, 0.031472, 0.047854, 0.085645, 0.16023, 0.29755, 0.66451", \
                        "0.024170, 0.030841, 0.048753, 0.094703, 0.19764, 0.39197, 0.75263", \
                        "0.023240, 0.029439, 0.046440, 0.094201, 0.21829, 0.48838, 0.98181");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036841, 0.045290, 0.068986, 0.13552, 0.31523, 0.79476, 2.0755", \
                        "0.045113, 0.052470, 0.073944, 0.13682, 0.31524, 0.79477, 2.0755", \
                        "0.071721, 0.077261, 0.094254, 0.14942, 0.31726, 0.79477, 2.0755", \
                        "0.14247, 0.14672, 0.15787, 0.19932, 0.34548, 0.79746, 2.0757", \
                        "0.30294, 0.30838, 0.32172, 0.35119, 0.45893, 0.85568, 2.0776", \
                        "0.67022, 0.67567, 0.69052, 0.72814, 0.80837, 1.1046, 2.1914", \
                        "1.5188, 1.5239, 1.5377, 1.5766, 1.6774, 1.8926, 2.7276");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017035, 0.021092, 0.032508, 0.064029, 0.14828, 0.37361, 0.97552", \
                        "0.021917, 0.024871, 0.034382, 0.064106, 0.14824, 0.37338, 0.97563", \
                        "0.043661, 0.043750, 0.047689, 0.070187, 0.14833, 0.37368, 0.97569", \
                        "0.10716, 0.10492, 0.10171, 0.10545, 0.16242, 0.37364, 0.97528", \
                        "0.26479, 0.26068, 0.25128, 0.23751, 0.24381, 0.40088, 0.97609", \
                        "0.63276, 0.62817, 0.61625, 0.58824, 0.54838, 0.57609, 1.0230", \
                        "1.4818, 1.4771, 1.4647, 1.4322, 1.3565, 1.2586, 1.3859");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014126, 0.017534, 0.027095, 0.053611, 0.12549, 0.31798, 0.83215", \
                        "0.016063, 0.019276, 0.027836, 0.053054, 0.12407, 0.31617, 0.83048", \
                        "0.018397, 0.022553, 0.032622, 0.055352, 0.12265, 0.31298, 0.82638", \
                        "0.019914, 0.024556, 0.036825, 0.065787, 0.12750, 0.30868, 0.81825", \
                        "0.020934, 0.025905, 0.039170, 0.073012, 0.15164, 0.31688, 0.80713", \
                        "0.021634, 0.026960, 0.040849, 0.076773, 0.16826, 0.37489, 0.81721", \
                        "0.022138, 0.027659, 0.042198, 0.079889, 0.17622, 0.41979, 0.95350");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012658, 0.015423, 0.022746, 0.042398, 0.095015, 0.23569, 0.61125", \
                        "0.016102, 0.018881, 0.025896, 0.045120, 0.097525, 0.23805, 0.61375", \
                        "0.020506, 0.024544, 0.033669, 0.052734, 0.10381, 0.24368, 0.61912", \
                        "0.023828, 0.029257, 0.042233, 0.069484, 0.12136, 0.25804, 0.63194", \
                        "0.025099, 0.031467, 0.047846, 0.085634, 0.16021, 0.29756, 0.66448", \
                        "0.024162, 0.030837, 0.048749, 0.094697, 0.19763, 0.39196, 0.75263", \
                        "0.023239, 0.029437, 0.046438, 0.094198, 0.21829, 0.48837, 0.98180");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036823, 0.045270, 0.068953, 0.13549, 0.31502, 0.79462, 2.0755", \
                        "0.045085, 0.052437, 0.074016, 0.13693, 0.31524, 0.79475, 2.0755", \
                        "0.071705, 0.077242, 0.094263, 0.14949, 0.31722, 0.79464, 2.0754", \
                        "0.14246, 0.14668, 0.15786, 0.19925, 0.34535, 0.79750, 2.0756", \
                        "0.30292, 0.30837, 0.32171, 0.35117, 0.45891, 0.85565, 2.0779", \
                        "0.67019, 0.67565, 0.69050, 0.72812, 0.80835, 1.1048, 2.1910", \
                        "1.5188, 1.5239, 1.5377, 1.5766, 1.6774, 1.8927, 2.7276");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016997, 0.021094, 0.032535, 0.064030, 0.14829, 0.37348, 0.97509", \
                        "0.021936, 0.024876, 0.034369, 0.064125, 0.14841, 0.37346, 0.97551", \
                        "0.043692, 0.043781, 0.047747, 0.070214, 0.14833, 0.37343, 0.97552", \
                        "0.10721, 0.10498, 0.10177, 0.10547, 0.16240, 0.37358, 0.97560", \
                        "0.26484, 0.26074, 0.25134, 0.23756, 0.24384, 0.40077, 0.97601", \
                        "0.63280, 0.62821, 0.61630, 0.58829, 0.54842, 0.57611, 1.0230", \
                        "1.4818, 1.4771, 1.4647, 1.4323, 1.3565, 1.2587, 1.3859");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013687, 0.017075, 0.026525, 0.052828, 0.12416, 0.31520, 0.82541", \
                        "0.015555, 0.018750, 0.027315, 0.052326, 0.12280, 0.31358, 0.82387", \
                        "0.017875, 0.022029, 0.032054, 0.054717, 0.12145, 0.31035, 0.81963", \
                        "0.019395, 0.024086, 0.036261, 0.065117, 0.12646, 0.30639, 0.81215", \
                        "0.020502, 0.025430, 0.038653, 0.072375, 0.15069, 0.31474, 0.80086", \
                        "0.021212, 0.026513, 0.040362, 0.076210, 0.16739, 0.37316, 0.81207", \
                        "0.021699, 0.027216, 0.041733, 0.079357, 0.17550, 0.41830, 0.94973");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012415, 0.015155, 0.022487, 0.042118, 0.094690, 0.23527, 0.61067", \
                        "0.015829, 0.018598, 0.025619, 0.044850, 0.097145, 0.23756, 0.61291", \
                        "0.020185, 0.024206, 0.033387, 0.052445, 0.10344, 0.24316, 0.61823", \
                        "0.023465, 0.028856, 0.041822, 0.069134, 0.12097, 0.25750, 0.63088", \
                        "0.024596, 0.031013, 0.047347, 0.085077, 0.15966, 0.29695, 0.66335", \
                        "0.023735, 0.030364, 0.048227, 0.094034, 0.19679, 0.39116, 0.75135", \
                        "0.022785, 0.028982, 0.045938, 0.093551, 0.21723, 0.48682, 0.98000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036278, 0.044678, 0.068206, 0.13370, 0.31098, 0.78422, 2.0481", \
                        "0.044499, 0.051758, 0.073030, 0.13502, 0.31103, 0.78426, 2.0479", \
                        "0.071040, 0.076426, 0.093241, 0.14764, 0.31307, 0.78415, 2.0481", \
                        "0.14180, 0.14593, 0.15684, 0.19738, 0.34135, 0.78684, 2.0483", \
                        "0.30211, 0.30746, 0.32063, 0.34963, 0.45509, 0.84539, 2.0506", \
                        "0.66938, 0.67472, 0.68929, 0.72632, 0.80521, 1.0955, 2.1648", \
                        "1.5180, 1.5230, 1.5365, 1.5746, 1.6738, 1.8848, 2.7032");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017131, 0.021125, 0.032585, 0.063998, 0.14818, 0.37332, 0.97452", \
                        "0.022159, 0.025072, 0.034474, 0.064163, 0.14827, 0.37306, 0.97454", \
                        "0.044285, 0.044260, 0.048003, 0.070355, 0.14840, 0.37353, 0.97446", \
                        "0.10795, 0.10576, 0.10257, 0.10589, 0.16278, 0.37374, 0.97484", \
                        "0.26565, 0.26160, 0.25238, 0.23879, 0.24446, 0.40131, 0.97508", \
                        "0.63360, 0.62912, 0.61744, 0.58990, 0.55055, 0.57707, 1.0225", \
                        "1.4826, 1.4780, 1.4659, 1.4341, 1.3597, 1.2630, 1.3871");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0052223, -0.0068083, -0.011048, -0.022372, -0.052608, -0.13334, -0.34894", \
                        "-0.0052229, -0.0068099, -0.011050, -0.022372, -0.052608, -0.13334, -0.34894", \
                        "-0.0052226, -0.0068104, -0.011051, -0.022373, -0.052608, -0.13334, -0.34894", \
                        "-0.0052229, -0.0068107, -0.011051, -0.022373, -0.052608, -0.13334, -0.34894", \
                        "-0.0052227, -0.0068118, -0.011052, -0.022373, -0.052609, -0.13335, -0.34894", \
                        "-0.0052232, -0.0068114, -0.011051, -0.022374, -0.052608, -0.13334, -0.34894", \
                        "-0.0052240, -0.0068119, -0.011051, -0.022374, -0.052608, -0.13335, -0.34894");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0033247, 0.0017350, -0.0025055, -0.013826, -0.044060, -0.12480, -0.34039", \
                        "0.0033250, 0.0017364, -0.0025037, -0.013826, -0.044060, -0.12480, -0.34039", \
                        "0.0033250, 0.0017369, -0.0025032, -0.013825, -0.044060, -0.12480, -0.34039", \
                        "0.0033255, 0.0017376, -0.0025026, -0.013825, -0.044059, -0.12480, -0.34039", \
                        "0.0033254, 0.0017365, -0.0025032, -0.013825, -0.044059, -0.12480, -0.34039", \
                        "0.0033255, 0.0017377, -0.0025028, -0.013825, -0.044060, -0.12480, -0.34039", \
                        "0.0033261, 0.0017381, -0.0025023, -0.013825, -0.044060, -0.12480, -0.34039");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013680, 0.017054, 0.026525, 0.052825, 0.12416, 0.31520, 0.82541", \
                        "0.015555, 0.018749, 0.027300, 0.052310, 0.12280, 0.31350, 0.82387", \
                        "0.017875, 0.022029, 0.032054, 0.054717, 0.12141, 0.31031, 0.81963", \
                        "0.019368, 0.024077, 0.036261, 0.065117, 0.12645, 0.30638, 0.81213", \
                        "0.020502, 0.025430, 0.038653, 0.072372, 0.15069, 0.31469, 0.80086", \
                        "0.021212, 0.026513, 0.040362, 0.076210, 0.16739, 0.37315, 0.81193", \
                        "0.021699, 0.027216, 0.041733, 0.079357, 0.17550, 0.41830, 0.94968");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012415, 0.015155, 0.022487, 0.042118, 0.094690, 0.23527, 0.61067", \
                        "0.015829, 0.018598, 0.025619, 0.044850, 0.097145, 0.23756, 0.61287", \
                        "0.020185, 0.024206, 0.033385, 0.052445, 0.10344, 0.24314, 0.61819", \
                        "0.023465, 0.028856, 0.041822, 0.069134, 0.12096, 0.25750, 0.63088", \
                        "0.024596, 0.031013, 0.047347, 0.085077, 0.15966, 0.29695, 0.66321", \
                        "0.023735, 0.030364, 0.048227, 0.094034, 0.19679, 0.39116, 0.75131", \
                        "0.022785, 0.028982, 0.045938, 0.093551, 0.21723, 0.48682, 0.98000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036278, 0.044678, 0.068206, 0.13370, 0.31085, 0.78422, 2.0481", \
                        "0.044499, 0.051750, 0.073030, 0.13480, 0.31103, 0.78426, 2.0479", \
                        "0.071040, 0.076426, 0.093209, 0.14764, 0.31307, 0.78415, 2.0481", \
                        "0.14180, 0.14593, 0.15684, 0.19738, 0.34135, 0.78674, 2.0482", \
                        "0.30211, 0.30746, 0.32063, 0.34963, 0.45509, 0.84535, 2.0506", \
                        "0.66938, 0.67472, 0.68929, 0.72632, 0.80521, 1.0954, 2.1647", \
                        "1.5180, 1.5230, 1.5365, 1.5746, 1.6738, 1.8848, 2.7032");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017129, 0.021122, 0.032585, 0.063920, 0.14818, 0.37332, 0.97452", \
                        "0.022149, 0.025072, 0.034474, 0.064128, 0.14815, 0.37306, 0.97454", \
                        "0.044236, 0.044221, 0.048003, 0.070355, 0.14834, 0.37338, 0.97437", \
                        "0.10790, 0.10571, 0.10253, 0.10586, 0.16251, 0.37374, 0.97484", \
                        "0.26561, 0.26154, 0.25232, 0.23872, 0.24443, 0.40111, 0.97508", \
                        "0.63357, 0.62908, 0.61739, 0.58985, 0.55051, 0.57703, 1.0222", \
                        "1.4826, 1.4780, 1.4658, 1.4341, 1.3596, 1.2630, 1.3870");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013687, 0.017075, 0.026506, 0.052828, 0.12412, 0.31519, 0.82540", \
                        "0.015548, 0.018750, 0.027315, 0.052326, 0.12280, 0.31358, 0.82380", \
                        "0.017869, 0.022027, 0.032052, 0.054710, 0.12145, 0.31035, 0.81963", \
                        "0.019395, 0.024086, 0.036258, 0.065116, 0.12646, 0.30639, 0.81215", \
                        "0.020499, 0.025430, 0.038652, 0.072375, 0.15068, 0.31474, 0.80082", \
                        "0.021209, 0.026509, 0.040356, 0.076200, 0.16738, 0.37316, 0.81207", \
                        "0.021693, 0.027211, 0.041729, 0.079352, 0.17550, 0.41829, 0.94973");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012407, 0.015150, 0.022477, 0.042112, 0.094686, 0.23521, 0.61055", \
                        "0.015813, 0.018587, 0.025602, 0.044837, 0.097144, 0.23754, 0.61291", \
                        "0.020175, 0.024195, 0.033387, 0.052424, 0.10344, 0.24316, 0.61823", \
                        "0.023452, 0.028846, 0.041813, 0.069126, 0.12097, 0.25749, 0.63087", \
                        "0.024590, 0.031008, 0.047340, 0.085066, 0.15965, 0.29693, 0.66335", \
                        "0.023732, 0.030360, 0.048225, 0.094028, 0.19678, 0.39114, 0.75135", \
                        "0.022783, 0.028980, 0.045936, 0.093548, 0.21722, 0.48681, 0.97998");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036268, 0.044565, 0.068182, 0.13366, 0.31098, 0.78421, 2.0480", \
                        "0.044421, 0.051758, 0.073003, 0.13502, 0.31099, 0.78403, 2.0479", \
                        "0.071027, 0.076364, 0.093241, 0.14747, 0.31306, 0.78401, 2.0480", \
                        "0.14175, 0.14592, 0.15684, 0.19729, 0.34134, 0.78684, 2.0483", \
                        "0.30210, 0.30745, 0.32061, 0.34961, 0.45502, 0.84539, 2.0506", \
                        "0.66935, 0.67470, 0.68927, 0.72630, 0.80520, 1.0955, 2.1648", \
                        "1.5180, 1.5229, 1.5365, 1.5746, 1.6738, 1.8848, 2.7030");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017131, 0.021125, 0.032580, 0.063998, 0.14818, 0.37324, 0.97409", \
                        "0.022159, 0.025071, 0.034457, 0.064163, 0.14827, 0.37304, 0.97453", \
                        "0.044285, 0.044260, 0.047963, 0.070321, 0.14840, 0.37353, 0.97446", \
                        "0.10795, 0.10576, 0.10257, 0.10589, 0.16278, 0.37373, 0.97483", \
                        "0.26565, 0.26160, 0.25238, 0.23879, 0.24446, 0.40131, 0.97496", \
                        "0.63360, 0.62912, 0.61744, 0.58990, 0.55055, 0.57707, 1.0225", \
                        "1.4826, 1.4780, 1.4659, 1.4341, 1.3597, 1.2630, 1.3871");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017808, 0.021518, 0.031556, 0.058326, 0.13043, 0.32299, 0.83753", \
                        "0.023274, 0.026681, 0.036203, 0.062613, 0.13448, 0.32695, 0.84140", \
                        "0.037101, 0.040956, 0.049468, 0.073982, 0.14452, 0.33641, 0.85030", \
                        "0.057604, 0.064964, 0.080067, 0.10585, 0.17093, 0.35949, 0.87196", \
                        "0.088163, 0.099040, 0.12392, 0.17213, 0.24435, 0.41945, 0.92483", \
                        "0.14255, 0.15750, 0.19196, 0.26506, 0.39771, 0.58561, 1.0602", \
                        "0.24681, 0.26747, 0.31456, 0.41453, 0.61299, 0.95365, 1.4327");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014519, 0.017340, 0.024798, 0.044587, 0.097314, 0.23802, 0.61375", \
                        "0.018966, 0.021678, 0.029001, 0.048622, 0.10123, 0.24182, 0.61740", \
                        "0.025740, 0.029931, 0.039085, 0.058567, 0.11062, 0.25100, 0.62638", \
                        "0.031364, 0.037817, 0.052246, 0.080548, 0.13369, 0.27268, 0.64751", \
                        "0.031412, 0.041047, 0.062567, 0.10598, 0.18423, 0.32552, 0.69724", \
                        "0.014316, 0.028287, 0.059789, 0.12393, 0.24281, 0.44593, 0.81804", \
                        "-0.047591, -0.028055, 0.017011, 0.10993, 0.28500, 0.59338, 1.1052");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034130, 0.043421, 0.068516, 0.13563, 0.31522, 0.79476, 2.0754", \
                        "0.036503, 0.044970, 0.068806, 0.13567, 0.31521, 0.79478, 2.0755", \
                        "0.047123, 0.054752, 0.075729, 0.13771, 0.31519, 0.79465, 2.0756", \
                        "0.067239, 0.077435, 0.10026, 0.15575, 0.31966, 0.79471, 2.0753", \
                        "0.097237, 0.11120, 0.14379, 0.21134, 0.36146, 0.80251, 2.0757", \
                        "0.15220, 0.16920, 0.21110, 0.30459, 0.48917, 0.89131, 2.0863", \
                        "0.26249, 0.28366, 0.33552, 0.45293, 0.70586, 1.1881, 2.2669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016321, 0.020658, 0.032454, 0.063991, 0.14827, 0.37355, 0.97545", \
                        "0.018560, 0.022237, 0.032915, 0.063987, 0.14827, 0.37364, 0.97522", \
                        "0.026741, 0.030446, 0.039447, 0.066382, 0.14831, 0.37355, 0.97570", \
                        "0.041534, 0.046658, 0.058447, 0.083613, 0.15414, 0.37385, 0.97533", \
                        "0.069393, 0.076533, 0.092490, 0.12622, 0.19440, 0.38462, 0.97586", \
                        "0.12382, 0.13343, 0.15626, 0.20262, 0.29349, 0.47360, 0.99324", \
                        "0.23242, 0.24679, 0.27922, 0.34612, 0.47109, 0.70742, 1.1815");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0031472, -0.0047354, -0.0089755, -0.020298, -0.050533, -0.13127, -0.34686", \
                        "-0.0031475, -0.0047353, -0.0089756, -0.020298, -0.050533, -0.13127, -0.34686", \
                        "-0.0031473, -0.0047353, -0.0089756, -0.020298, -0.050533, -0.13127, -0.34686", \
                        "-0.0031474, -0.0047355, -0.0089756, -0.020298, -0.050533, -0.13127, -0.34686", \
                        "-0.0031459, -0.0047348, -0.0089755, -0.020298, -0.050533, -0.13127, -0.34686", \
                        "-0.0031445, -0.0047342, -0.0089751, -0.020298, -0.050532, -0.13127, -0.34686", \
                        "-0.0031456, -0.0047341, -0.0089751, -0.020298, -0.050533, -0.13127, -0.34686");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0012729, -0.00031485, -0.0045550, -0.015877, -0.046112, -0.12685, -0.34244", \
                        "0.0012728, -0.00031491, -0.0045550, -0.015878, -0.046112, -0.12685, -0.34244", \
                        "0.0012728, -0.00031504, -0.0045551, -0.015878, -0.046112, -0.12685, -0.34244", \
                        "0.0012728, -0.00031502, -0.0045551, -0.015878, -0.046112, -0.12685, -0.34244", \
                        "0.0012710, -0.00031672, -0.0045554, -0.015878, -0.046113, -0.12685, -0.34244", \
                        "0.0012721, -0.00031543, -0.0045553, -0.015878, -0.046112, -0.12685, -0.34244", \
                        "0.0012735, -0.00031463, -0.0045549, -0.015877, -0.046112, -0.12685, -0.34244");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017808, 0.021518, 0.031556, 0.058326, 0.12995, 0.32118, 0.83145", \
                        "0.023274, 0.026681, 0.036203, 0.062579, 0.13399, 0.32505, 0.83547", \
                        "0.037101, 0.040956, 0.049468, 0.073921, 0.14394, 0.33443, 0.84467", \
                        "0.057604, 0.064964, 0.080067, 0.10579, 0.17034, 0.35754, 0.86636", \
                        "0.088163, 0.098934, 0.12373, 0.17166, 0.24376, 0.41759, 0.91868", \
                        "0.14196, 0.15687, 0.19119, 0.26393, 0.39610, 0.58363, 1.0545", \
                        "0.24511, 0.26571, 0.31269, 0.41221, 0.60965, 0.94928, 1.4269");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014519, 0.017340, 0.024798, 0.044587, 0.097314, 0.23802, 0.61375", \
                        "0.018966, 0.021678, 0.029001, 0.048622, 0.10123, 0.24182, 0.61740", \
                        "0.025740, 0.029931, 0.039085, 0.058567, 0.11062, 0.25100, 0.62638", \
                        "0.031364, 0.037817, 0.052246, 0.080548, 0.13369, 0.27268, 0.64751", \
                        "0.031412, 0.041047, 0.062567, 0.10598, 0.18423, 0.32552, 0.69724", \
                        "0.014316, 0.028287, 0.059789, 0.12393, 0.24281, 0.44593, 0.81804", \
                        "-0.047591, -0.028055, 0.017011, 0.10993, 0.28500, 0.59338, 1.1052");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033548, 0.042778, 0.067367, 0.13376, 0.31103, 0.78417, 2.0482", \
                        "0.036038, 0.044345, 0.067942, 0.13384, 0.31084, 0.78426, 2.0479", \
                        "0.046767, 0.054210, 0.074750, 0.13586, 0.31099, 0.78427, 2.0479", \
                        "0.067212, 0.077350, 0.099590, 0.15394, 0.31531, 0.78424, 2.0484", \
                        "0.097023, 0.11081, 0.14309, 0.20984, 0.35748, 0.79219, 2.0482", \
                        "0.15166, 0.16852, 0.21008, 0.30272, 0.48501, 0.88119, 2.0589", \
                        "0.26148, 0.28273, 0.33411, 0.45046, 0.70072, 1.1771, 2.2406");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016321, 0.020658, 0.032454, 0.063991, 0.14827, 0.37355, 0.97545", \
                        "0.018504, 0.022204, 0.032911, 0.063953, 0.14827, 0.37364, 0.97522", \
                        "0.026741, 0.030446, 0.039406, 0.066375, 0.14831, 0.37355, 0.97570", \
                        "0.041509, 0.046658, 0.058447, 0.083613, 0.15414, 0.37385, 0.97533", \
                        "0.069393, 0.076361, 0.092433, 0.12622, 0.19437, 0.38458, 0.97586", \
                        "0.12362, 0.13343, 0.15607, 0.20261, 0.29349, 0.47360, 0.99324", \
                        "0.23235, 0.24672, 0.27904, 0.34595, 0.47106, 0.70742, 1.1815");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017611, 0.021319, 0.031370, 0.058314, 0.13043, 0.32299, 0.83753", \
                        "0.023064, 0.026485, 0.036056, 0.062613, 0.13448, 0.32695, 0.84140", \
                        "0.036858, 0.040750, 0.049335, 0.073982, 0.14452, 0.33641, 0.85030", \
                        "0.057406, 0.064771, 0.080014, 0.10585, 0.17093, 0.35949, 0.87196", \
                        "0.088044, 0.099040, 0.12392, 0.17213, 0.24435, 0.41945, 0.92483", \
                        "0.14255, 0.15750, 0.19196, 0.26506, 0.39771, 0.58561, 1.0602", \
                        "0.24681, 0.26747, 0.31456, 0.41453, 0.61299, 0.95365, 1.4327");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014060, 0.016858, 0.024310, 0.044057, 0.096716, 0.23731, 0.61261", \
                        "0.018521, 0.021231, 0.028522, 0.048115, 0.10066, 0.24110, 0.61648", \
                        "0.025268, 0.029462, 0.038609, 0.058068, 0.11008, 0.25031, 0.62542", \
                        "0.030922, 0.037352, 0.051760, 0.080022, 0.13315, 0.27201, 0.64651", \
                        "0.030856, 0.040541, 0.062050, 0.10539, 0.18364, 0.32489, 0.69613", \
                        "0.013468, 0.027502, 0.059046, 0.12323, 0.24205, 0.44517, 0.81706", \
                        "-0.049092, -0.029548, 0.015637, 0.10871, 0.28390, 0.59236, 1.1041");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034130, 0.043421, 0.068516, 0.13563, 0.31522, 0.79476, 2.0754", \
                        "0.036503, 0.044970, 0.068806, 0.13567, 0.31521, 0.79478, 2.0755", \
                        "0.047123, 0.054752, 0.075729, 0.13771, 0.31519, 0.79465, 2.0756", \
                        "0.067239, 0.077435, 0.10026, 0.15575, 0.31966, 0.79471, 2.0753", \
                        "0.097237, 0.11120, 0.14379, 0.21134, 0.36146, 0.80251, 2.0757", \
                        "0.15220, 0.16920, 0.21110, 0.30459, 0.48917, 0.89131, 2.0863", \
                        "0.26249, 0.28366, 0.33552, 0.45293, 0.70586, 1.1881, 2.2669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016316, 0.020613, 0.032451, 0.063971, 0.14807, 0.37327, 0.97411", \
                        "0.018560, 0.022237, 0.032915, 0.063987, 0.14813, 0.37330, 0.97409", \
                        "0.026715, 0.030406, 0.039447, 0.066382, 0.14816, 0.37342, 0.97401", \
                        "0.041534, 0.046642, 0.058404, 0.083547, 0.15409, 0.37357, 0.97455", \
                        "0.069361, 0.076533, 0.092490, 0.12621, 0.19440, 0.38462, 0.97413", \
                        "0.12382, 0.13335, 0.15626, 0.20262, 0.29330, 0.47293, 0.99191", \
                        "0.23242, 0.24679, 0.27922, 0.34612, 0.47109, 0.70720, 1.1798");
                }
            }
        }
    }
}
