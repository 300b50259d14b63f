/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ff_n40C_1v95") {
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.014950;
        leakage_power () {
            value : 0.029899;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.029899;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.018752;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.011147;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.011147;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018752;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000092179;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000092179;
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
            capacitance : 0.0050254;
            rise_capacitance : 0.0050255;
            fall_capacitance : 0.0050254;
            max_transition : 0.77466;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0053534;
            rise_capacitance : 0.0053534;
            fall_capacitance : 0.0053534;
            max_transition : 0.78022;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0022739;
            rise_capacitance : 0.0022739;
            fall_capacitance : 0.0022740;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0023478;
            rise_capacitance : 0.0023476;
            fall_capacitance : 0.0023480;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.083336;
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
                    values ("0.013442, 0.016565, 0.025614, 0.051249, 0.12112, 0.30844, 0.80934", \
                        "0.016248, 0.019114, 0.026842, 0.050613, 0.11937, 0.30623, 0.80686", \
                        "0.020995, 0.024887, 0.033760, 0.054124, 0.11760, 0.30196, 0.80147", \
                        "0.026304, 0.031597, 0.043760, 0.069754, 0.12494, 0.29696, 0.79106", \
                        "0.030174, 0.037240, 0.054158, 0.090046, 0.16098, 0.30951, 0.77699", \
                        "0.032651, 0.040608, 0.061052, 0.10989, 0.20802, 0.39344, 0.79469", \
                        "0.034518, 0.043032, 0.065132, 0.12151, 0.25404, 0.50991, 0.98623");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011543, 0.013884, 0.020128, 0.036880, 0.081743, 0.20162, 0.52178", \
                        "0.015651, 0.018099, 0.024055, 0.040381, 0.084977, 0.20473, 0.52482", \
                        "0.021506, 0.025137, 0.033249, 0.049782, 0.093068, 0.21216, 0.53193", \
                        "0.028586, 0.033687, 0.045416, 0.069649, 0.11471, 0.23061, 0.54899", \
                        "0.036600, 0.043652, 0.059846, 0.094582, 0.16075, 0.27955, 0.59092", \
                        "0.043810, 0.053487, 0.076240, 0.12414, 0.21839, 0.39058, 0.70086", \
                        "0.045176, 0.057652, 0.088298, 0.15544, 0.28671, 0.53329, 0.96923");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038164, 0.046922, 0.071375, 0.14045, 0.32761, 0.82769, 2.1636", \
                        "0.047985, 0.055728, 0.078216, 0.14248, 0.32761, 0.82774, 2.1635", \
                        "0.076245, 0.082728, 0.10146, 0.15961, 0.33190, 0.82781, 2.1635", \
                        "0.14792, 0.15342, 0.16815, 0.21585, 0.36949, 0.83461, 2.1637", \
                        "0.30828, 0.31558, 0.33342, 0.37238, 0.49801, 0.91457, 2.1721", \
                        "0.67376, 0.68081, 0.70088, 0.75189, 0.85823, 1.1998, 2.3352", \
                        "1.5219, 1.5279, 1.5448, 1.5959, 1.7330, 2.0176, 2.9612");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013459, 0.016590, 0.025568, 0.050524, 0.11750, 0.29650, 0.77422", \
                        "0.018440, 0.020561, 0.027602, 0.050685, 0.11751, 0.29640, 0.77457", \
                        "0.040154, 0.039366, 0.040840, 0.056928, 0.11777, 0.29650, 0.77463", \
                        "0.10367, 0.10034, 0.094669, 0.091780, 0.13200, 0.29665, 0.77438", \
                        "0.26168, 0.25657, 0.24417, 0.22314, 0.21217, 0.32516, 0.77459", \
                        "0.62976, 0.62427, 0.60985, 0.57444, 0.51476, 0.49644, 0.82455", \
                        "1.4788, 1.4732, 1.4584, 1.4195, 1.3242, 1.1741, 1.1806");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0044514, -0.0060386, -0.010279, -0.021602, -0.051837, -0.13257, -0.34817", \
                        "-0.0044514, -0.0060392, -0.010280, -0.021603, -0.051838, -0.13257, -0.34817", \
                        "-0.0044517, -0.0060399, -0.010280, -0.021602, -0.051837, -0.13257, -0.34817", \
                        "-0.0044520, -0.0060398, -0.010280, -0.021602, -0.051838, -0.13257, -0.34817", \
                        "-0.0044540, -0.0060407, -0.010280, -0.021603, -0.051838, -0.13257, -0.34817", \
                        "-0.0044520, -0.0060402, -0.010280, -0.021603, -0.051837, -0.13257, -0.34817", \
                        "-0.0044526, -0.0060405, -0.010280, -0.021603, -0.051837, -0.13257, -0.34817");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025511, 0.00096269, -0.0032775, -0.014600, -0.044834, -0.12557, -0.34117", \
                        "0.0025514, 0.00096318, -0.0032769, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025514, 0.00096379, -0.0032766, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025513, 0.00096359, -0.0032766, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025515, 0.00096431, -0.0032766, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025508, 0.00096262, -0.0032766, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025520, 0.00096396, -0.0032767, -0.014599, -0.044833, -0.12557, -0.34116");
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
                    values ("0.013432, 0.016563, 0.025614, 0.051242, 0.12112, 0.30841, 0.80921", \
                        "0.016241, 0.019113, 0.026839, 0.050613, 0.11937, 0.30623, 0.80677", \
                        "0.020994, 0.024880, 0.033760, 0.054123, 0.11760, 0.30196, 0.80147", \
                        "0.026302, 0.031595, 0.043760, 0.069734, 0.12492, 0.29696, 0.79106", \
                        "0.030174, 0.037238, 0.054158, 0.090042, 0.16098, 0.30944, 0.77699", \
                        "0.032647, 0.040608, 0.061052, 0.10989, 0.20802, 0.39344, 0.79469", \
                        "0.034518, 0.043032, 0.065132, 0.12151, 0.25404, 0.50991, 0.98623");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011540, 0.013880, 0.020124, 0.036880, 0.081743, 0.20162, 0.52178", \
                        "0.015651, 0.018099, 0.024053, 0.040381, 0.084975, 0.20473, 0.52482", \
                        "0.021505, 0.025137, 0.033249, 0.049781, 0.093068, 0.21213, 0.53192", \
                        "0.028585, 0.033685, 0.045416, 0.069646, 0.11471, 0.23056, 0.54899", \
                        "0.036600, 0.043651, 0.059846, 0.094579, 0.16075, 0.27954, 0.59088", \
                        "0.043810, 0.053487, 0.076238, 0.12414, 0.21839, 0.39058, 0.70080", \
                        "0.045175, 0.057651, 0.088297, 0.15544, 0.28671, 0.53329, 0.96923");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038164, 0.046881, 0.071375, 0.14023, 0.32761, 0.82766, 2.1636", \
                        "0.047985, 0.055728, 0.078216, 0.14247, 0.32761, 0.82774, 2.1635", \
                        "0.076218, 0.082602, 0.10140, 0.15924, 0.33187, 0.82781, 2.1635", \
                        "0.14792, 0.15342, 0.16815, 0.21553, 0.36949, 0.83461, 2.1637", \
                        "0.30828, 0.31558, 0.33342, 0.37235, 0.49801, 0.91457, 2.1721", \
                        "0.67376, 0.68081, 0.70088, 0.75189, 0.85799, 1.1998, 2.3351", \
                        "1.5219, 1.5279, 1.5448, 1.5959, 1.7330, 2.0176, 2.9612");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013459, 0.016587, 0.025568, 0.050524, 0.11750, 0.29638, 0.77422", \
                        "0.018438, 0.020559, 0.027602, 0.050685, 0.11750, 0.29640, 0.77420", \
                        "0.040152, 0.039365, 0.040840, 0.056927, 0.11777, 0.29650, 0.77463", \
                        "0.10367, 0.10033, 0.094669, 0.091774, 0.13200, 0.29665, 0.77438", \
                        "0.26168, 0.25657, 0.24417, 0.22314, 0.21216, 0.32516, 0.77443", \
                        "0.62976, 0.62427, 0.60984, 0.57444, 0.51476, 0.49644, 0.82453", \
                        "1.4788, 1.4732, 1.4584, 1.4195, 1.3242, 1.1741, 1.1806");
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
                    values ("0.013442, 0.016565, 0.025614, 0.051249, 0.12112, 0.30844, 0.80934", \
                        "0.016248, 0.019114, 0.026842, 0.050613, 0.11931, 0.30622, 0.80686", \
                        "0.020995, 0.024887, 0.033759, 0.054124, 0.11760, 0.30184, 0.80146", \
                        "0.026304, 0.031597, 0.043757, 0.069754, 0.12494, 0.29696, 0.79104", \
                        "0.030174, 0.037240, 0.054158, 0.090046, 0.16094, 0.30951, 0.77697", \
                        "0.032651, 0.040607, 0.061033, 0.10989, 0.20797, 0.39344, 0.79466", \
                        "0.034517, 0.043032, 0.065131, 0.12151, 0.25404, 0.50991, 0.98621");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011543, 0.013884, 0.020128, 0.036879, 0.081731, 0.20160, 0.52165", \
                        "0.015651, 0.018099, 0.024055, 0.040380, 0.084977, 0.20471, 0.52479", \
                        "0.021506, 0.025137, 0.033249, 0.049782, 0.093068, 0.21216, 0.53193", \
                        "0.028586, 0.033687, 0.045412, 0.069649, 0.11471, 0.23061, 0.54898", \
                        "0.036598, 0.043652, 0.059845, 0.094582, 0.16075, 0.27955, 0.59092", \
                        "0.043810, 0.053484, 0.076240, 0.12414, 0.21839, 0.39058, 0.70086", \
                        "0.045176, 0.057652, 0.088298, 0.15544, 0.28670, 0.53329, 0.96922");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038164, 0.046922, 0.071364, 0.14045, 0.32761, 0.82769, 2.1636", \
                        "0.047983, 0.055691, 0.078209, 0.14248, 0.32748, 0.82772, 2.1634", \
                        "0.076245, 0.082728, 0.10146, 0.15961, 0.33190, 0.82763, 2.1635", \
                        "0.14792, 0.15342, 0.16811, 0.21585, 0.36945, 0.83461, 2.1636", \
                        "0.30828, 0.31558, 0.33342, 0.37238, 0.49793, 0.91457, 2.1721", \
                        "0.67376, 0.68081, 0.70088, 0.75189, 0.85823, 1.1998, 2.3352", \
                        "1.5219, 1.5279, 1.5448, 1.5959, 1.7330, 2.0176, 2.9611");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013454, 0.016590, 0.025555, 0.050523, 0.11750, 0.29650, 0.77407", \
                        "0.018440, 0.020561, 0.027602, 0.050684, 0.11751, 0.29635, 0.77457", \
                        "0.040154, 0.039366, 0.040839, 0.056928, 0.11777, 0.29640, 0.77408", \
                        "0.10367, 0.10034, 0.094659, 0.091780, 0.13200, 0.29659, 0.77429", \
                        "0.26168, 0.25657, 0.24417, 0.22314, 0.21217, 0.32514, 0.77459", \
                        "0.62976, 0.62427, 0.60985, 0.57444, 0.51476, 0.49643, 0.82455", \
                        "1.4788, 1.4732, 1.4584, 1.4195, 1.3242, 1.1741, 1.1805");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013002, 0.016121, 0.025081, 0.050506, 0.11984, 0.30580, 0.80252", \
                        "0.015690, 0.018593, 0.026321, 0.049907, 0.11810, 0.30356, 0.80022", \
                        "0.020391, 0.024260, 0.033175, 0.053471, 0.11646, 0.29930, 0.79506", \
                        "0.025580, 0.030909, 0.043060, 0.069074, 0.12395, 0.29443, 0.78470", \
                        "0.029369, 0.036432, 0.053364, 0.089296, 0.15999, 0.30755, 0.77110", \
                        "0.031850, 0.039812, 0.060188, 0.10902, 0.20702, 0.39173, 0.78986", \
                        "0.033834, 0.042315, 0.064379, 0.12065, 0.25305, 0.50834, 0.98247");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011337, 0.013675, 0.019912, 0.036638, 0.081444, 0.20116, 0.52090", \
                        "0.015413, 0.017814, 0.023834, 0.040136, 0.084661, 0.20426, 0.52393", \
                        "0.021225, 0.024835, 0.032980, 0.049528, 0.092739, 0.21166, 0.53099", \
                        "0.028232, 0.033248, 0.045079, 0.069312, 0.11438, 0.23008, 0.54802", \
                        "0.036193, 0.043229, 0.059475, 0.094050, 0.16031, 0.27900, 0.58989", \
                        "0.043222, 0.052892, 0.075658, 0.12360, 0.21774, 0.38984, 0.69974", \
                        "0.044500, 0.056965, 0.087640, 0.15482, 0.28597, 0.53213, 0.96757");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037696, 0.046334, 0.070340, 0.13833, 0.32304, 0.81660, 2.1346", \
                        "0.047226, 0.054872, 0.077063, 0.14055, 0.32317, 0.81669, 2.1346", \
                        "0.075529, 0.081763, 0.10034, 0.15757, 0.32746, 0.81650, 2.1346", \
                        "0.14711, 0.15255, 0.16705, 0.21371, 0.36517, 0.82360, 2.1348", \
                        "0.30728, 0.31451, 0.33217, 0.37044, 0.49389, 0.90380, 2.1433", \
                        "0.67284, 0.67975, 0.69949, 0.74986, 0.85466, 1.1901, 2.3073", \
                        "1.5210, 1.5270, 1.5435, 1.5937, 1.7289, 2.0092, 2.9355");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013579, 0.016677, 0.025612, 0.050495, 0.11739, 0.29615, 0.77353", \
                        "0.018703, 0.020746, 0.027701, 0.050690, 0.11739, 0.29603, 0.77359", \
                        "0.040836, 0.039944, 0.041235, 0.057023, 0.11769, 0.29606, 0.77351", \
                        "0.10442, 0.10119, 0.095545, 0.092296, 0.13213, 0.29629, 0.77359", \
                        "0.26257, 0.25746, 0.24526, 0.22444, 0.21286, 0.32473, 0.77360", \
                        "0.63062, 0.62522, 0.61105, 0.57610, 0.51703, 0.49751, 0.82375", \
                        "1.4797, 1.4742, 1.4596, 1.4213, 1.3273, 1.1786, 1.1828");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0050305, -0.0066161, -0.010857, -0.022180, -0.052417, -0.13315, -0.34874", \
                        "-0.0050307, -0.0066177, -0.010858, -0.022181, -0.052417, -0.13315, -0.34875", \
                        "-0.0050306, -0.0066188, -0.010859, -0.022181, -0.052416, -0.13315, -0.34875", \
                        "-0.0050313, -0.0066189, -0.010859, -0.022181, -0.052417, -0.13315, -0.34875", \
                        "-0.0050328, -0.0066202, -0.010859, -0.022182, -0.052417, -0.13315, -0.34875", \
                        "-0.0050315, -0.0066197, -0.010860, -0.022182, -0.052416, -0.13315, -0.34875", \
                        "-0.0050323, -0.0066201, -0.010859, -0.022182, -0.052417, -0.13315, -0.34875");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0031301, 0.0015403, -0.0027000, -0.014021, -0.044255, -0.12499, -0.34059", \
                        "0.0031307, 0.0015421, -0.0026985, -0.014021, -0.044254, -0.12499, -0.34059", \
                        "0.0031305, 0.0015424, -0.0026975, -0.014020, -0.044255, -0.12499, -0.34058", \
                        "0.0031305, 0.0015432, -0.0026974, -0.014020, -0.044255, -0.12499, -0.34058", \
                        "0.0031305, 0.0015436, -0.0026974, -0.014020, -0.044254, -0.12499, -0.34058", \
                        "0.0031297, 0.0015423, -0.0026973, -0.014019, -0.044254, -0.12499, -0.34058", \
                        "0.0031314, 0.0015434, -0.0026976, -0.014020, -0.044254, -0.12499, -0.34058");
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
                    values ("0.012996, 0.016099, 0.025078, 0.050504, 0.11983, 0.30580, 0.80252", \
                        "0.015689, 0.018593, 0.026321, 0.049906, 0.11810, 0.30356, 0.80016", \
                        "0.020391, 0.024260, 0.033175, 0.053468, 0.11645, 0.29930, 0.79506", \
                        "0.025580, 0.030909, 0.043060, 0.069071, 0.12395, 0.29442, 0.78453", \
                        "0.029369, 0.036431, 0.053364, 0.089292, 0.15999, 0.30751, 0.77110", \
                        "0.031850, 0.039812, 0.060188, 0.10902, 0.20702, 0.39173, 0.78978", \
                        "0.033834, 0.042315, 0.064379, 0.12065, 0.25305, 0.50834, 0.98247");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011334, 0.013674, 0.019907, 0.036637, 0.081444, 0.20116, 0.52090", \
                        "0.015412, 0.017814, 0.023832, 0.040136, 0.084661, 0.20426, 0.52392", \
                        "0.021224, 0.024833, 0.032980, 0.049527, 0.092738, 0.21166, 0.53099", \
                        "0.028232, 0.033248, 0.045079, 0.069312, 0.11438, 0.23008, 0.54799", \
                        "0.036193, 0.043229, 0.059475, 0.094050, 0.16031, 0.27899, 0.58989", \
                        "0.043221, 0.052892, 0.075658, 0.12360, 0.21774, 0.38984, 0.69974", \
                        "0.044500, 0.056965, 0.087640, 0.15482, 0.28597, 0.53213, 0.96757");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037693, 0.046215, 0.070245, 0.13823, 0.32297, 0.81660, 2.1346", \
                        "0.047216, 0.054866, 0.077063, 0.14054, 0.32317, 0.81669, 2.1345", \
                        "0.075529, 0.081763, 0.10032, 0.15746, 0.32746, 0.81650, 2.1346", \
                        "0.14711, 0.15255, 0.16705, 0.21361, 0.36506, 0.82360, 2.1347", \
                        "0.30728, 0.31451, 0.33217, 0.37044, 0.49389, 0.90364, 2.1433", \
                        "0.67284, 0.67975, 0.69949, 0.74985, 0.85466, 1.1901, 2.3073", \
                        "1.5210, 1.5270, 1.5435, 1.5937, 1.7289, 2.0092, 2.9355");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013579, 0.016677, 0.025612, 0.050495, 0.11739, 0.29604, 0.77353", \
                        "0.018701, 0.020745, 0.027701, 0.050690, 0.11737, 0.29603, 0.77359", \
                        "0.040834, 0.039942, 0.041228, 0.057023, 0.11769, 0.29606, 0.77351", \
                        "0.10442, 0.10119, 0.095545, 0.092296, 0.13209, 0.29629, 0.77359", \
                        "0.26257, 0.25746, 0.24526, 0.22444, 0.21286, 0.32473, 0.77358", \
                        "0.63062, 0.62522, 0.61105, 0.57610, 0.51702, 0.49750, 0.82375", \
                        "1.4797, 1.4742, 1.4596, 1.4213, 1.3273, 1.1786, 1.1828");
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
                    values ("0.013002, 0.016121, 0.025081, 0.050506, 0.11984, 0.30580, 0.80249", \
                        "0.015690, 0.018591, 0.026320, 0.049907, 0.11809, 0.30348, 0.80022", \
                        "0.020391, 0.024258, 0.033175, 0.053471, 0.11646, 0.29930, 0.79503", \
                        "0.025580, 0.030906, 0.043059, 0.069074, 0.12393, 0.29443, 0.78470", \
                        "0.029368, 0.036432, 0.053364, 0.089296, 0.15996, 0.30755, 0.77106", \
                        "0.031848, 0.039811, 0.060187, 0.10902, 0.20702, 0.39172, 0.78986", \
                        "0.033834, 0.042314, 0.064379, 0.12064, 0.25305, 0.50834, 0.98247");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011337, 0.013675, 0.019912, 0.036638, 0.081442, 0.20114, 0.52084", \
                        "0.015413, 0.017814, 0.023834, 0.040135, 0.084660, 0.20426, 0.52393", \
                        "0.021225, 0.024835, 0.032980, 0.049528, 0.092739, 0.21166, 0.53099", \
                        "0.028232, 0.033240, 0.045078, 0.069312, 0.11437, 0.23008, 0.54802", \
                        "0.036193, 0.043229, 0.059475, 0.094049, 0.16031, 0.27900, 0.58989", \
                        "0.043222, 0.052891, 0.075658, 0.12360, 0.21774, 0.38983, 0.69974", \
                        "0.044500, 0.056965, 0.087640, 0.15482, 0.28597, 0.53213, 0.96757");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037696, 0.046334, 0.070340, 0.13833, 0.32304, 0.81660, 2.1345", \
                        "0.047226, 0.054872, 0.077055, 0.14055, 0.32315, 0.81665, 2.1346", \
                        "0.075521, 0.081759, 0.10034, 0.15757, 0.32746, 0.81650, 2.1346", \
                        "0.14711, 0.15255, 0.16705, 0.21371, 0.36517, 0.82359, 2.1348", \
                        "0.30728, 0.31451, 0.33217, 0.37044, 0.49388, 0.90380, 2.1433", \
                        "0.67284, 0.67975, 0.69949, 0.74986, 0.85465, 1.1901, 2.3073", \
                        "1.5210, 1.5270, 1.5435, 1.5937, 1.7289, 2.0092, 2.9355");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013578, 0.016674, 0.025603, 0.050489, 0.11739, 0.29615, 0.77341", \
                        "0.018703, 0.020746, 0.027693, 0.050685, 0.11739, 0.29599, 0.77357", \
                        "0.040836, 0.039944, 0.041235, 0.057023, 0.11769, 0.29603, 0.77350", \
                        "0.10442, 0.10119, 0.095544, 0.092295, 0.13213, 0.29627, 0.77351", \
                        "0.26257, 0.25746, 0.24526, 0.22444, 0.21286, 0.32455, 0.77360", \
                        "0.63062, 0.62522, 0.61105, 0.57610, 0.51703, 0.49751, 0.82375", \
                        "1.4797, 1.4742, 1.4596, 1.4213, 1.3273, 1.1786, 1.1828");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017460, 0.021034, 0.030706, 0.056833, 0.12703, 0.31450, 0.81550", \
                        "0.023755, 0.026958, 0.036104, 0.061800, 0.13171, 0.31922, 0.82003", \
                        "0.040510, 0.043706, 0.051277, 0.074822, 0.14328, 0.33011, 0.83041", \
                        "0.068530, 0.075600, 0.089152, 0.11115, 0.17348, 0.35671, 0.85569", \
                        "0.11106, 0.12346, 0.15006, 0.19522, 0.25701, 0.42516, 0.91644", \
                        "0.18273, 0.20152, 0.24380, 0.32542, 0.45128, 0.61382, 1.0714", \
                        "0.31874, 0.34482, 0.40461, 0.52951, 0.75316, 1.0728, 1.4939");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013147, 0.015582, 0.021960, 0.038849, 0.083787, 0.20370, 0.52384", \
                        "0.018025, 0.020472, 0.026765, 0.043522, 0.088371, 0.20823, 0.52830", \
                        "0.024539, 0.028592, 0.037385, 0.054776, 0.099216, 0.21884, 0.53877", \
                        "0.029885, 0.036205, 0.050123, 0.077195, 0.12522, 0.24384, 0.56321", \
                        "0.029124, 0.038763, 0.060064, 0.10203, 0.17657, 0.30364, 0.62067", \
                        "0.0091008, 0.023591, 0.055655, 0.11930, 0.23409, 0.42722, 0.75785", \
                        "-0.064423, -0.042688, 0.0056387, 0.10134, 0.27504, 0.57219, 1.0581");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034431, 0.044106, 0.070188, 0.14013, 0.32756, 0.82762, 2.1635", \
                        "0.036870, 0.045781, 0.070630, 0.14042, 0.32745, 0.82778, 2.1636", \
                        "0.047727, 0.055667, 0.077563, 0.14218, 0.32753, 0.82780, 2.1637", \
                        "0.069506, 0.079121, 0.10275, 0.16062, 0.33206, 0.82774, 2.1636", \
                        "0.10357, 0.11814, 0.15062, 0.21788, 0.37323, 0.83579, 2.1633", \
                        "0.15599, 0.17762, 0.22624, 0.32233, 0.50480, 0.92325, 2.1746", \
                        "0.24325, 0.27319, 0.34285, 0.48634, 0.74750, 1.2270, 2.3521");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012702, 0.016097, 0.025475, 0.050506, 0.11748, 0.29641, 0.77456", \
                        "0.014858, 0.017784, 0.026080, 0.050524, 0.11747, 0.29646, 0.77384", \
                        "0.021743, 0.024820, 0.032113, 0.053090, 0.11752, 0.29643, 0.77391", \
                        "0.033964, 0.038317, 0.048247, 0.068717, 0.12382, 0.29651, 0.77417", \
                        "0.055232, 0.061669, 0.076167, 0.10517, 0.16027, 0.30855, 0.77451", \
                        "0.093549, 0.10292, 0.12389, 0.16667, 0.24545, 0.38953, 0.79461", \
                        "0.16703, 0.17970, 0.21086, 0.27253, 0.38911, 0.59229, 0.96821");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0029999, -0.0045882, -0.0088284, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0030003, -0.0045883, -0.0088284, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0030001, -0.0045881, -0.0088284, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0030003, -0.0045882, -0.0088285, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0029992, -0.0045881, -0.0088283, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0029982, -0.0045878, -0.0088282, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0029994, -0.0045882, -0.0088281, -0.020151, -0.050385, -0.13112, -0.34672");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011256, -0.00046223, -0.0047023, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011255, -0.00046231, -0.0047024, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011255, -0.00046231, -0.0047025, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011255, -0.00046229, -0.0047025, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011239, -0.00046209, -0.0047023, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011236, -0.00046519, -0.0047026, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011261, -0.00046365, -0.0047032, -0.016026, -0.046261, -0.12700, -0.34259");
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
                    values ("0.017460, 0.021034, 0.030706, 0.056785, 0.12646, 0.31256, 0.80965", \
                        "0.023755, 0.026958, 0.036104, 0.061695, 0.13117, 0.31720, 0.81420", \
                        "0.040510, 0.043706, 0.051277, 0.074687, 0.14266, 0.32810, 0.82475", \
                        "0.068530, 0.075600, 0.089152, 0.11101, 0.17284, 0.35468, 0.84954", \
                        "0.11106, 0.12346, 0.14982, 0.19478, 0.25636, 0.42321, 0.91060", \
                        "0.18250, 0.20118, 0.24319, 0.32424, 0.44964, 0.61171, 1.0657", \
                        "0.31790, 0.34382, 0.40331, 0.52740, 0.74963, 1.0685, 1.4881");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013147, 0.015582, 0.021960, 0.038849, 0.083787, 0.20370, 0.52384", \
                        "0.018025, 0.020472, 0.026765, 0.043522, 0.088371, 0.20823, 0.52830", \
                        "0.024539, 0.028592, 0.037385, 0.054776, 0.099216, 0.21884, 0.53877", \
                        "0.029885, 0.036205, 0.050123, 0.077195, 0.12522, 0.24384, 0.56321", \
                        "0.029124, 0.038763, 0.060064, 0.10203, 0.17657, 0.30364, 0.62067", \
                        "0.0091008, 0.023591, 0.055655, 0.11930, 0.23409, 0.42722, 0.75785", \
                        "-0.064423, -0.042688, 0.0056387, 0.10134, 0.27504, 0.57219, 1.0581");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033895, 0.043370, 0.069068, 0.13840, 0.32314, 0.81669, 2.1347", \
                        "0.036456, 0.045191, 0.069739, 0.13816, 0.32293, 0.81668, 2.1347", \
                        "0.047348, 0.055077, 0.076569, 0.14026, 0.32315, 0.81657, 2.1348", \
                        "0.069506, 0.078872, 0.10187, 0.15844, 0.32763, 0.81646, 2.1346", \
                        "0.10325, 0.11769, 0.14986, 0.21597, 0.36920, 0.82477, 2.1346", \
                        "0.15543, 0.17688, 0.22510, 0.32013, 0.50037, 0.91245, 2.1460", \
                        "0.24232, 0.27208, 0.34113, 0.48328, 0.74167, 1.2152, 2.3237");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012700, 0.016097, 0.025475, 0.050506, 0.11748, 0.29641, 0.77456", \
                        "0.014837, 0.017734, 0.026042, 0.050524, 0.11747, 0.29646, 0.77384", \
                        "0.021666, 0.024770, 0.032077, 0.053073, 0.11752, 0.29643, 0.77391", \
                        "0.033797, 0.038257, 0.048174, 0.068657, 0.12382, 0.29651, 0.77417", \
                        "0.055075, 0.061553, 0.075990, 0.10511, 0.16027, 0.30855, 0.77451", \
                        "0.093304, 0.10258, 0.12389, 0.16662, 0.24541, 0.38953, 0.79461", \
                        "0.16684, 0.17956, 0.21048, 0.27245, 0.38911, 0.59229, 0.96821");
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
                    values ("0.017309, 0.020874, 0.030613, 0.056833, 0.12703, 0.31450, 0.81550", \
                        "0.023608, 0.026827, 0.036036, 0.061800, 0.13171, 0.31922, 0.82003", \
                        "0.040313, 0.043553, 0.051231, 0.074822, 0.14328, 0.33011, 0.83041", \
                        "0.068403, 0.075462, 0.089096, 0.11115, 0.17348, 0.35671, 0.85569", \
                        "0.11094, 0.12346, 0.15006, 0.19522, 0.25701, 0.42516, 0.91644", \
                        "0.18273, 0.20152, 0.24380, 0.32542, 0.45128, 0.61382, 1.0714", \
                        "0.31874, 0.34482, 0.40461, 0.52951, 0.75316, 1.0728, 1.4939");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012744, 0.015161, 0.021521, 0.038372, 0.083244, 0.20301, 0.52273", \
                        "0.017598, 0.020072, 0.026342, 0.043061, 0.087842, 0.20757, 0.52733", \
                        "0.024037, 0.028106, 0.036905, 0.054321, 0.098706, 0.21817, 0.53779", \
                        "0.029342, 0.035694, 0.049596, 0.076644, 0.12472, 0.24317, 0.56222", \
                        "0.028681, 0.038295, 0.059511, 0.10145, 0.17595, 0.30298, 0.61966", \
                        "0.0086169, 0.023106, 0.055136, 0.11870, 0.23338, 0.42639, 0.75687", \
                        "-0.065122, -0.043311, 0.0050234, 0.10067, 0.27422, 0.57115, 1.0569");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034431, 0.044106, 0.070188, 0.14013, 0.32756, 0.82762, 2.1635", \
                        "0.036870, 0.045781, 0.070630, 0.14042, 0.32745, 0.82778, 2.1636", \
                        "0.047727, 0.055667, 0.077563, 0.14218, 0.32753, 0.82780, 2.1637", \
                        "0.069484, 0.079121, 0.10275, 0.16062, 0.33206, 0.82774, 2.1636", \
                        "0.10357, 0.11814, 0.15062, 0.21788, 0.37323, 0.83579, 2.1633", \
                        "0.15599, 0.17762, 0.22624, 0.32233, 0.50480, 0.92325, 2.1746", \
                        "0.24325, 0.27319, 0.34285, 0.48634, 0.74750, 1.2270, 2.3521");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012702, 0.016081, 0.025458, 0.050477, 0.11736, 0.29610, 0.77319", \
                        "0.014858, 0.017784, 0.026080, 0.050479, 0.11732, 0.29601, 0.77313", \
                        "0.021743, 0.024820, 0.032113, 0.053090, 0.11740, 0.29608, 0.77309", \
                        "0.033964, 0.038317, 0.048247, 0.068717, 0.12369, 0.29616, 0.77321", \
                        "0.055232, 0.061669, 0.076167, 0.10517, 0.16024, 0.30830, 0.77357", \
                        "0.093549, 0.10292, 0.12384, 0.16667, 0.24545, 0.38908, 0.79392", \
                        "0.16703, 0.17970, 0.21086, 0.27253, 0.38909, 0.59212, 0.96677");
                }
            }
        }
    }
}
