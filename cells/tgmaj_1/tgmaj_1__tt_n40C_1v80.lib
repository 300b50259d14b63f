/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__tt_n40C_1v80") {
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
        cell_leakage_power : 0.0090507;
        leakage_power () {
            value : 0.018102;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018102;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.012291;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.0058108;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.0058108;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.012291;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : -0.000000099920;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : -0.000000099920;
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
            capacitance : 0.0040653;
            rise_capacitance : 0.0040664;
            fall_capacitance : 0.0040643;
            max_transition : 0.68756;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0041835;
            rise_capacitance : 0.0041845;
            fall_capacitance : 0.0041825;
            max_transition : 0.68771;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0019257;
            rise_capacitance : 0.0019259;
            fall_capacitance : 0.0019255;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0019875;
            rise_capacitance : 0.0019879;
            fall_capacitance : 0.0019872;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.072430;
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
                    values ("0.015499, 0.020084, 0.033195, 0.069683, 0.16839, 0.43270, 1.1388", \
                        "0.019921, 0.023315, 0.034251, 0.068586, 0.16605, 0.42980, 1.1357", \
                        "0.030461, 0.034723, 0.044320, 0.071686, 0.16325, 0.42417, 1.1290", \
                        "0.049104, 0.055519, 0.068806, 0.096120, 0.16941, 0.41655, 1.1154", \
                        "0.077955, 0.089477, 0.11106, 0.15069, 0.22431, 0.42591, 1.0950", \
                        "0.11478, 0.13800, 0.17895, 0.24434, 0.35131, 0.54250, 1.1040", \
                        "0.12779, 0.16913, 0.26006, 0.39273, 0.56976, 0.84551, 1.3384");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012035, 0.014789, 0.022297, 0.042608, 0.097112, 0.24282, 0.63193", \
                        "0.017073, 0.019749, 0.026795, 0.046641, 0.10083, 0.24640, 0.63543", \
                        "0.025643, 0.029652, 0.038423, 0.057222, 0.11010, 0.25494, 0.64371", \
                        "0.039179, 0.044994, 0.057914, 0.083592, 0.13436, 0.27606, 0.66331", \
                        "0.061308, 0.070035, 0.088845, 0.12647, 0.19562, 0.33097, 0.71119", \
                        "0.097282, 0.11085, 0.13974, 0.19468, 0.29600, 0.47392, 0.83513", \
                        "0.14992, 0.17360, 0.22184, 0.30745, 0.45568, 0.71655, 1.1661");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038869, 0.049846, 0.080443, 0.16727, 0.40055, 1.0230, 2.6858", \
                        "0.049477, 0.059449, 0.087869, 0.16880, 0.40056, 1.0230, 2.6857", \
                        "0.079651, 0.088073, 0.11255, 0.18649, 0.40300, 1.0230, 2.6857", \
                        "0.15358, 0.16083, 0.18187, 0.24543, 0.44222, 1.0262, 2.6859", \
                        "0.31782, 0.32871, 0.35246, 0.40682, 0.57620, 1.1079, 2.6876", \
                        "0.68091, 0.69454, 0.72905, 0.80002, 0.94672, 1.4060, 2.8490", \
                        "1.5244, 1.5335, 1.5646, 1.6606, 1.8528, 2.2484, 3.5039");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012326, 0.015961, 0.026567, 0.055294, 0.13212, 0.33735, 0.88508", \
                        "0.017021, 0.019371, 0.027904, 0.055322, 0.13208, 0.33729, 0.88500", \
                        "0.039758, 0.037744, 0.039211, 0.059263, 0.13215, 0.33725, 0.88524", \
                        "0.10329, 0.099871, 0.092923, 0.088298, 0.14043, 0.33734, 0.88538", \
                        "0.26052, 0.25413, 0.24006, 0.21866, 0.20547, 0.35227, 0.88518", \
                        "0.62835, 0.62147, 0.60362, 0.56177, 0.50204, 0.48800, 0.90613", \
                        "1.4772, 1.4700, 1.4513, 1.4030, 1.2915, 1.1366, 1.1814");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0039537, -0.0053070, -0.0089190, -0.018567, -0.044329, -0.11312, -0.29682", \
                        "-0.0039544, -0.0053074, -0.0089201, -0.018568, -0.044331, -0.11312, -0.29682", \
                        "-0.0039547, -0.0053074, -0.0089204, -0.018569, -0.044330, -0.11312, -0.29682", \
                        "-0.0039563, -0.0053078, -0.0089210, -0.018569, -0.044331, -0.11312, -0.29682", \
                        "-0.0039547, -0.0053084, -0.0089211, -0.018569, -0.044331, -0.11312, -0.29683", \
                        "-0.0039550, -0.0053067, -0.0089208, -0.018568, -0.044331, -0.11312, -0.29683", \
                        "-0.0039555, -0.0053086, -0.0089208, -0.018568, -0.044330, -0.11312, -0.29683");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0023334, 0.00098067, -0.0026336, -0.012280, -0.038040, -0.10683, -0.29054", \
                        "0.0023356, 0.00098204, -0.0026324, -0.012278, -0.038040, -0.10683, -0.29054", \
                        "0.0023357, 0.00098249, -0.0026303, -0.012278, -0.038040, -0.10683, -0.29053", \
                        "0.0023356, 0.00098315, -0.0026299, -0.012277, -0.038040, -0.10683, -0.29054", \
                        "0.0023367, 0.00098292, -0.0026300, -0.012277, -0.038040, -0.10683, -0.29053", \
                        "0.0023338, 0.00098256, -0.0026299, -0.012278, -0.038040, -0.10683, -0.29053", \
                        "0.0023361, 0.00098268, -0.0026300, -0.012278, -0.038040, -0.10683, -0.29053");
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
                    values ("0.015499, 0.020084, 0.033195, 0.069683, 0.16839, 0.43270, 1.1388", \
                        "0.019921, 0.023315, 0.034251, 0.068586, 0.16605, 0.42980, 1.1357", \
                        "0.030461, 0.034723, 0.044320, 0.071686, 0.16325, 0.42417, 1.1290", \
                        "0.049104, 0.055519, 0.068806, 0.096120, 0.16941, 0.41655, 1.1154", \
                        "0.077955, 0.089477, 0.11106, 0.15069, 0.22431, 0.42591, 1.0950", \
                        "0.11478, 0.13800, 0.17895, 0.24434, 0.35131, 0.54250, 1.1040", \
                        "0.12779, 0.16913, 0.26005, 0.39273, 0.56976, 0.84551, 1.3384");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012035, 0.014789, 0.022297, 0.042608, 0.097112, 0.24282, 0.63193", \
                        "0.017073, 0.019749, 0.026795, 0.046641, 0.10083, 0.24640, 0.63543", \
                        "0.025643, 0.029652, 0.038419, 0.057222, 0.11010, 0.25494, 0.64371", \
                        "0.039179, 0.044994, 0.057914, 0.083592, 0.13436, 0.27606, 0.66331", \
                        "0.061308, 0.070035, 0.088845, 0.12647, 0.19562, 0.33097, 0.71119", \
                        "0.097282, 0.11085, 0.13974, 0.19468, 0.29600, 0.47392, 0.83513", \
                        "0.14992, 0.17360, 0.22184, 0.30745, 0.45568, 0.71655, 1.1661");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038869, 0.049846, 0.080443, 0.16727, 0.40055, 1.0230, 2.6858", \
                        "0.049476, 0.059449, 0.087869, 0.16879, 0.40056, 1.0230, 2.6857", \
                        "0.079651, 0.088072, 0.11255, 0.18649, 0.40300, 1.0230, 2.6857", \
                        "0.15358, 0.16083, 0.18187, 0.24543, 0.44222, 1.0262, 2.6859", \
                        "0.31782, 0.32871, 0.35246, 0.40682, 0.57620, 1.1079, 2.6876", \
                        "0.68091, 0.69454, 0.72905, 0.80002, 0.94672, 1.4060, 2.8490", \
                        "1.5244, 1.5335, 1.5646, 1.6606, 1.8528, 2.2484, 3.5039");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012326, 0.015961, 0.026567, 0.055294, 0.13212, 0.33735, 0.88508", \
                        "0.017021, 0.019371, 0.027904, 0.055322, 0.13208, 0.33729, 0.88500", \
                        "0.039758, 0.037743, 0.039211, 0.059263, 0.13215, 0.33725, 0.88524", \
                        "0.10329, 0.099871, 0.092923, 0.088298, 0.14043, 0.33734, 0.88538", \
                        "0.26052, 0.25413, 0.24006, 0.21866, 0.20547, 0.35227, 0.88518", \
                        "0.62835, 0.62147, 0.60362, 0.56177, 0.50204, 0.48800, 0.90613", \
                        "1.4772, 1.4700, 1.4513, 1.4030, 1.2915, 1.1366, 1.1814");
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
                    values ("0.015499, 0.020084, 0.033195, 0.069683, 0.16839, 0.43270, 1.1388", \
                        "0.019921, 0.023315, 0.034251, 0.068586, 0.16605, 0.42980, 1.1357", \
                        "0.030461, 0.034723, 0.044320, 0.071686, 0.16325, 0.42417, 1.1290", \
                        "0.049104, 0.055519, 0.068806, 0.096120, 0.16941, 0.41655, 1.1154", \
                        "0.077955, 0.089477, 0.11106, 0.15069, 0.22431, 0.42591, 1.0950", \
                        "0.11478, 0.13800, 0.17895, 0.24434, 0.35131, 0.54250, 1.1040", \
                        "0.12779, 0.16913, 0.26006, 0.39273, 0.56976, 0.84551, 1.3384");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012035, 0.014789, 0.022297, 0.042608, 0.097112, 0.24282, 0.63193", \
                        "0.017073, 0.019749, 0.026795, 0.046641, 0.10083, 0.24640, 0.63543", \
                        "0.025643, 0.029652, 0.038423, 0.057222, 0.11010, 0.25494, 0.64371", \
                        "0.039179, 0.044994, 0.057914, 0.083592, 0.13436, 0.27606, 0.66331", \
                        "0.061308, 0.070035, 0.088845, 0.12647, 0.19562, 0.33097, 0.71119", \
                        "0.097282, 0.11085, 0.13974, 0.19468, 0.29600, 0.47392, 0.83513", \
                        "0.14992, 0.17360, 0.22184, 0.30745, 0.45568, 0.71655, 1.1661");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038869, 0.049846, 0.080442, 0.16727, 0.40055, 1.0230, 2.6858", \
                        "0.049477, 0.059449, 0.087869, 0.16880, 0.40056, 1.0230, 2.6857", \
                        "0.079651, 0.088073, 0.11255, 0.18649, 0.40300, 1.0230, 2.6857", \
                        "0.15358, 0.16083, 0.18187, 0.24543, 0.44222, 1.0262, 2.6859", \
                        "0.31782, 0.32871, 0.35246, 0.40682, 0.57620, 1.1079, 2.6876", \
                        "0.68091, 0.69454, 0.72905, 0.80002, 0.94672, 1.4060, 2.8490", \
                        "1.5244, 1.5335, 1.5646, 1.6606, 1.8528, 2.2484, 3.5039");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012326, 0.015961, 0.026567, 0.055294, 0.13212, 0.33735, 0.88508", \
                        "0.017020, 0.019371, 0.027904, 0.055322, 0.13208, 0.33729, 0.88500", \
                        "0.039758, 0.037744, 0.039208, 0.059263, 0.13215, 0.33725, 0.88524", \
                        "0.10329, 0.099871, 0.092923, 0.088298, 0.14043, 0.33734, 0.88538", \
                        "0.26052, 0.25413, 0.24006, 0.21866, 0.20547, 0.35227, 0.88518", \
                        "0.62835, 0.62147, 0.60362, 0.56177, 0.50204, 0.48800, 0.90613", \
                        "1.4772, 1.4700, 1.4513, 1.4030, 1.2915, 1.1366, 1.1814");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015124, 0.019724, 0.032853, 0.069358, 0.16810, 0.43235, 1.1385", \
                        "0.019421, 0.022877, 0.033868, 0.068236, 0.16574, 0.42945, 1.1354", \
                        "0.029949, 0.034104, 0.043817, 0.071281, 0.16291, 0.42386, 1.1286", \
                        "0.047637, 0.054373, 0.068226, 0.095649, 0.16901, 0.41625, 1.1149", \
                        "0.075560, 0.087632, 0.10995, 0.14996, 0.22383, 0.42556, 1.0948", \
                        "0.10971, 0.13396, 0.17658, 0.24315, 0.35058, 0.54202, 1.1034", \
                        "0.12216, 0.16300, 0.25473, 0.39018, 0.56853, 0.84481, 1.3380");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011762, 0.014513, 0.022010, 0.042317, 0.096816, 0.24250, 0.63160", \
                        "0.016800, 0.019492, 0.026528, 0.046356, 0.10054, 0.24612, 0.63512", \
                        "0.025325, 0.029348, 0.038149, 0.056963, 0.10981, 0.25463, 0.64338", \
                        "0.038767, 0.044613, 0.057592, 0.083300, 0.13409, 0.27576, 0.66302", \
                        "0.060707, 0.069536, 0.088391, 0.12613, 0.19534, 0.33070, 0.71100", \
                        "0.096269, 0.11005, 0.13915, 0.19421, 0.29569, 0.47364, 0.83483", \
                        "0.14835, 0.17228, 0.22091, 0.30681, 0.45526, 0.71623, 1.1659");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038651, 0.049758, 0.080482, 0.16735, 0.40046, 1.0231, 2.6858", \
                        "0.049229, 0.059179, 0.087679, 0.16878, 0.40056, 1.0231, 2.6858", \
                        "0.079168, 0.087618, 0.11235, 0.18627, 0.40318, 1.0232, 2.6858", \
                        "0.15315, 0.16040, 0.18157, 0.24511, 0.44215, 1.0263, 2.6858", \
                        "0.31719, 0.32816, 0.35197, 0.40649, 0.57591, 1.1076, 2.6878", \
                        "0.68032, 0.69395, 0.72848, 0.79951, 0.94626, 1.4056, 2.8487", \
                        "1.5239, 1.5330, 1.5639, 1.6599, 1.8523, 2.2478, 3.5033");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012396, 0.015990, 0.026567, 0.055325, 0.13214, 0.33730, 0.88504", \
                        "0.017336, 0.019594, 0.027918, 0.055326, 0.13210, 0.33732, 0.88504", \
                        "0.040516, 0.038457, 0.039496, 0.059354, 0.13215, 0.33727, 0.88503", \
                        "0.10382, 0.10045, 0.093676, 0.088557, 0.14059, 0.33736, 0.88533", \
                        "0.26106, 0.25468, 0.24065, 0.21942, 0.20582, 0.35241, 0.88529", \
                        "0.62885, 0.62199, 0.60415, 0.56235, 0.50283, 0.48823, 0.90613", \
                        "1.4777, 1.4705, 1.4518, 1.4035, 1.2921, 1.1374, 1.1816");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0044484, -0.0057980, -0.0094117, -0.019060, -0.044824, -0.11361, -0.29732", \
                        "-0.0044482, -0.0058007, -0.0094133, -0.019062, -0.044824, -0.11362, -0.29732", \
                        "-0.0044486, -0.0058017, -0.0094139, -0.019062, -0.044824, -0.11362, -0.29732", \
                        "-0.0044504, -0.0058021, -0.0094143, -0.019063, -0.044825, -0.11362, -0.29732", \
                        "-0.0044480, -0.0058022, -0.0094147, -0.019062, -0.044825, -0.11362, -0.29732", \
                        "-0.0044489, -0.0058008, -0.0094150, -0.019062, -0.044825, -0.11362, -0.29732", \
                        "-0.0044497, -0.0058027, -0.0094149, -0.019062, -0.044825, -0.11362, -0.29732");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0028237, 0.0014729, -0.0021366, -0.011787, -0.037547, -0.10634, -0.29004", \
                        "0.0028285, 0.0014751, -0.0021380, -0.011786, -0.037547, -0.10634, -0.29004", \
                        "0.0028289, 0.0014760, -0.0021367, -0.011786, -0.037546, -0.10634, -0.29004", \
                        "0.0028295, 0.0014761, -0.0021361, -0.011784, -0.037547, -0.10634, -0.29004", \
                        "0.0028299, 0.0014761, -0.0021361, -0.011784, -0.037546, -0.10634, -0.29004", \
                        "0.0028278, 0.0014762, -0.0021363, -0.011784, -0.037546, -0.10634, -0.29004", \
                        "0.0028284, 0.0014763, -0.0021366, -0.011784, -0.037546, -0.10634, -0.29004");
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
                    values ("0.015123, 0.019723, 0.032853, 0.069358, 0.16810, 0.43235, 1.1385", \
                        "0.019421, 0.022877, 0.033868, 0.068236, 0.16574, 0.42945, 1.1354", \
                        "0.029949, 0.034104, 0.043817, 0.071281, 0.16291, 0.42386, 1.1286", \
                        "0.047637, 0.054373, 0.068226, 0.095648, 0.16901, 0.41625, 1.1149", \
                        "0.075560, 0.087632, 0.10995, 0.14996, 0.22383, 0.42556, 1.0948", \
                        "0.10971, 0.13396, 0.17658, 0.24315, 0.35058, 0.54202, 1.1034", \
                        "0.12216, 0.16300, 0.25473, 0.39018, 0.56853, 0.84481, 1.3380");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011762, 0.014513, 0.022010, 0.042317, 0.096816, 0.24250, 0.63160", \
                        "0.016800, 0.019492, 0.026528, 0.046356, 0.10054, 0.24612, 0.63512", \
                        "0.025325, 0.029348, 0.038149, 0.056963, 0.10981, 0.25463, 0.64338", \
                        "0.038767, 0.044613, 0.057592, 0.083300, 0.13409, 0.27576, 0.66302", \
                        "0.060707, 0.069536, 0.088391, 0.12613, 0.19534, 0.33070, 0.71100", \
                        "0.096269, 0.11005, 0.13915, 0.19421, 0.29569, 0.47364, 0.83483", \
                        "0.14835, 0.17228, 0.22091, 0.30681, 0.45526, 0.71623, 1.1659");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038651, 0.049756, 0.080482, 0.16735, 0.40046, 1.0231, 2.6858", \
                        "0.049229, 0.059179, 0.087679, 0.16878, 0.40056, 1.0231, 2.6858", \
                        "0.079168, 0.087618, 0.11235, 0.18627, 0.40318, 1.0232, 2.6858", \
                        "0.15315, 0.16040, 0.18157, 0.24511, 0.44215, 1.0263, 2.6858", \
                        "0.31719, 0.32816, 0.35197, 0.40649, 0.57591, 1.1076, 2.6878", \
                        "0.68032, 0.69395, 0.72848, 0.79951, 0.94626, 1.4056, 2.8487", \
                        "1.5239, 1.5330, 1.5639, 1.6599, 1.8523, 2.2478, 3.5033");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012395, 0.015990, 0.026567, 0.055325, 0.13214, 0.33730, 0.88504", \
                        "0.017336, 0.019594, 0.027918, 0.055326, 0.13210, 0.33732, 0.88504", \
                        "0.040515, 0.038457, 0.039495, 0.059354, 0.13215, 0.33727, 0.88503", \
                        "0.10382, 0.10045, 0.093676, 0.088557, 0.14059, 0.33736, 0.88533", \
                        "0.26106, 0.25468, 0.24065, 0.21942, 0.20582, 0.35241, 0.88529", \
                        "0.62885, 0.62199, 0.60415, 0.56235, 0.50283, 0.48823, 0.90613", \
                        "1.4777, 1.4705, 1.4518, 1.4035, 1.2921, 1.1374, 1.1816");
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
                    values ("0.015124, 0.019724, 0.032853, 0.069358, 0.16810, 0.43235, 1.1385", \
                        "0.019421, 0.022877, 0.033868, 0.068236, 0.16574, 0.42945, 1.1354", \
                        "0.029949, 0.034104, 0.043817, 0.071281, 0.16291, 0.42386, 1.1286", \
                        "0.047637, 0.054373, 0.068226, 0.095649, 0.16901, 0.41625, 1.1149", \
                        "0.075560, 0.087632, 0.10995, 0.14996, 0.22383, 0.42556, 1.0948", \
                        "0.10971, 0.13396, 0.17658, 0.24315, 0.35058, 0.54202, 1.1034", \
                        "0.12216, 0.16300, 0.25473, 0.39018, 0.56853, 0.84481, 1.3380");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011762, 0.014513, 0.022010, 0.042317, 0.096816, 0.24250, 0.63160", \
                        "0.016800, 0.019492, 0.026528, 0.046356, 0.10054, 0.24612, 0.63512", \
                        "0.025325, 0.029348, 0.038149, 0.056963, 0.10981, 0.25463, 0.64338", \
                        "0.038767, 0.044613, 0.057592, 0.083300, 0.13409, 0.27576, 0.66302", \
                        "0.060707, 0.069536, 0.088391, 0.12613, 0.19534, 0.33070, 0.71100", \
                        "0.096269, 0.11005, 0.13915, 0.19421, 0.29569, 0.47364, 0.83483", \
                        "0.14835, 0.17228, 0.22091, 0.30681, 0.45526, 0.71623, 1.1659");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038650, 0.049758, 0.080481, 0.16734, 0.40046, 1.0231, 2.6858", \
                        "0.049228, 0.059178, 0.087678, 0.16878, 0.40056, 1.0231, 2.6858", \
                        "0.079168, 0.087618, 0.11235, 0.18627, 0.40318, 1.0232, 2.6858", \
                        "0.15315, 0.16040, 0.18157, 0.24511, 0.44215, 1.0263, 2.6858", \
                        "0.31719, 0.32816, 0.35197, 0.40649, 0.57591, 1.1076, 2.6878", \
                        "0.68032, 0.69395, 0.72848, 0.79951, 0.94626, 1.4056, 2.8487", \
                        "1.5239, 1.5330, 1.5639, 1.6599, 1.8523, 2.2478, 3.5033");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012396, 0.015990, 0.026567, 0.055325, 0.13214, 0.33730, 0.88504", \
                        "0.017336, 0.019594, 0.027918, 0.055326, 0.13210, 0.33732, 0.88504", \
                        "0.040516, 0.038457, 0.039496, 0.059354, 0.13215, 0.33727, 0.88503", \
                        "0.10382, 0.10045, 0.093676, 0.088557, 0.14059, 0.33736, 0.88533", \
                        "0.26106, 0.25468, 0.24065, 0.21942, 0.20582, 0.35241, 0.88529", \
                        "0.62885, 0.62199, 0.60415, 0.56235, 0.50283, 0.48823, 0.90613", \
                        "1.4777, 1.4705, 1.4518, 1.4035, 1.2921, 1.1374, 1.1816");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020413, 0.025603, 0.039516, 0.076664, 0.17576, 0.44023, 1.1463", \
                        "0.027276, 0.032118, 0.045574, 0.082397, 0.18135, 0.44570, 1.1518", \
                        "0.045339, 0.049650, 0.061675, 0.096839, 0.19475, 0.45875, 1.1647", \
                        "0.080568, 0.088469, 0.10332, 0.13482, 0.22822, 0.48966, 1.1946", \
                        "0.14045, 0.15534, 0.18411, 0.23068, 0.31551, 0.56629, 1.2658", \
                        "0.24444, 0.27019, 0.32193, 0.41029, 0.53666, 0.76452, 1.4401", \
                        "0.42887, 0.47255, 0.56187, 0.71777, 0.95592, 1.2734, 1.8883");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013855, 0.016759, 0.024462, 0.044935, 0.099529, 0.24525, 0.63444", \
                        "0.019418, 0.022385, 0.030090, 0.050522, 0.10507, 0.25079, 0.63995", \
                        "0.028621, 0.033228, 0.042914, 0.063623, 0.11801, 0.26359, 0.65269", \
                        "0.040613, 0.048051, 0.063577, 0.092511, 0.14831, 0.29344, 0.68220", \
                        "0.054008, 0.066023, 0.090943, 0.13701, 0.21527, 0.36331, 0.75091", \
                        "0.061520, 0.081306, 0.12200, 0.19580, 0.31981, 0.52026, 0.91175", \
                        "0.037837, 0.071332, 0.13965, 0.26062, 0.45934, 0.77643, 1.2785");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035120, 0.047247, 0.079921, 0.16728, 0.40052, 1.0231, 2.6857", \
                        "0.036651, 0.048047, 0.080026, 0.16728, 0.40055, 1.0231, 2.6858", \
                        "0.044834, 0.055016, 0.083829, 0.16759, 0.40054, 1.0232, 2.6858", \
                        "0.065388, 0.075767, 0.10302, 0.17825, 0.40109, 1.0230, 2.6859", \
                        "0.10460, 0.11915, 0.14998, 0.22374, 0.42438, 1.0235, 2.6859", \
                        "0.17234, 0.19480, 0.24169, 0.33105, 0.52840, 1.0699, 2.6860", \
                        "0.28671, 0.32414, 0.40028, 0.53776, 0.77568, 1.3014, 2.7698");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011808, 0.015816, 0.026566, 0.055316, 0.13215, 0.33730, 0.88532", \
                        "0.013121, 0.016660, 0.026667, 0.055326, 0.13214, 0.33735, 0.88533", \
                        "0.019041, 0.022310, 0.030526, 0.056059, 0.13212, 0.33724, 0.88537", \
                        "0.030713, 0.035342, 0.045438, 0.066795, 0.13397, 0.33723, 0.88505", \
                        "0.052145, 0.059004, 0.073656, 0.10207, 0.15884, 0.34002, 0.88517", \
                        "0.091776, 0.10219, 0.12375, 0.16615, 0.24165, 0.39235, 0.88814", \
                        "0.16584, 0.18238, 0.21672, 0.28013, 0.39188, 0.58502, 0.99269");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0026328, -0.0039882, -0.0075994, -0.017245, -0.043008, -0.11181, -0.29549", \
                        "-0.0026323, -0.0039858, -0.0075987, -0.017240, -0.043008, -0.11180, -0.29549", \
                        "-0.0026326, -0.0039860, -0.0075984, -0.017248, -0.043006, -0.11180, -0.29550", \
                        "-0.0026324, -0.0039847, -0.0075984, -0.017246, -0.043008, -0.11180, -0.29551", \
                        "-0.0026297, -0.0039848, -0.0075983, -0.017246, -0.043009, -0.11180, -0.29550", \
                        "-0.0026312, -0.0039850, -0.0075981, -0.017246, -0.043008, -0.11180, -0.29550", \
                        "-0.0026317, -0.0039849, -0.0075978, -0.017246, -0.043008, -0.11180, -0.29550");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0010211, -0.00031794, -0.0039351, -0.013578, -0.039341, -0.10813, -0.29184", \
                        "0.0010348, -0.00031809, -0.0039310, -0.013579, -0.039335, -0.10813, -0.29184", \
                        "0.0010325, -0.00031818, -0.0039311, -0.013579, -0.039341, -0.10813, -0.29183", \
                        "0.0010347, -0.00031735, -0.0039312, -0.013579, -0.039339, -0.10813, -0.29184", \
                        "0.0010347, -0.00031836, -0.0039310, -0.013579, -0.039341, -0.10813, -0.29184", \
                        "0.0010364, -0.00031564, -0.0039303, -0.013577, -0.039341, -0.10813, -0.29184", \
                        "0.0010351, -0.00031868, -0.0039331, -0.013578, -0.039340, -0.10813, -0.29183");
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
                    values ("0.020413, 0.025603, 0.039516, 0.076664, 0.17576, 0.44023, 1.1463", \
                        "0.027276, 0.032118, 0.045574, 0.082397, 0.18135, 0.44570, 1.1518", \
                        "0.045339, 0.049650, 0.061675, 0.096839, 0.19475, 0.45875, 1.1647", \
                        "0.080568, 0.088469, 0.10332, 0.13482, 0.22822, 0.48966, 1.1946", \
                        "0.14045, 0.15534, 0.18411, 0.23068, 0.31551, 0.56629, 1.2658", \
                        "0.24444, 0.27019, 0.32193, 0.41029, 0.53666, 0.76452, 1.4401", \
                        "0.42887, 0.47255, 0.56187, 0.71777, 0.95592, 1.2734, 1.8883");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013855, 0.016759, 0.024462, 0.044935, 0.099529, 0.24525, 0.63444", \
                        "0.019418, 0.022385, 0.030090, 0.050522, 0.10507, 0.25079, 0.63995", \
                        "0.028621, 0.033228, 0.042914, 0.063623, 0.11801, 0.26359, 0.65269", \
                        "0.040613, 0.048051, 0.063577, 0.092511, 0.14831, 0.29344, 0.68220", \
                        "0.054008, 0.066023, 0.090943, 0.13701, 0.21527, 0.36331, 0.75091", \
                        "0.061520, 0.081306, 0.12200, 0.19580, 0.31981, 0.52026, 0.91175", \
                        "0.037837, 0.071332, 0.13965, 0.26062, 0.45934, 0.77643, 1.2785");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034969, 0.047198, 0.079913, 0.16728, 0.40052, 1.0231, 2.6857", \
                        "0.036485, 0.048028, 0.080026, 0.16728, 0.40042, 1.0231, 2.6858", \
                        "0.044834, 0.054895, 0.083800, 0.16759, 0.40053, 1.0232, 2.6858", \
                        "0.065388, 0.075767, 0.10288, 0.17809, 0.40109, 1.0230, 2.6859", \
                        "0.10460, 0.11915, 0.14998, 0.22374, 0.42435, 1.0233, 2.6859", \
                        "0.17234, 0.19480, 0.24169, 0.33105, 0.52840, 1.0699, 2.6860", \
                        "0.28671, 0.32414, 0.40028, 0.53776, 0.77568, 1.3014, 2.7697");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011760, 0.015813, 0.026559, 0.055303, 0.13215, 0.33726, 0.88532", \
                        "0.013005, 0.016577, 0.026648, 0.055307, 0.13214, 0.33735, 0.88533", \
                        "0.018892, 0.022175, 0.030423, 0.056015, 0.13212, 0.33724, 0.88537", \
                        "0.030434, 0.035091, 0.045123, 0.066517, 0.13383, 0.33723, 0.88505", \
                        "0.051762, 0.058544, 0.073333, 0.10185, 0.15861, 0.33999, 0.88511", \
                        "0.091273, 0.10148, 0.12347, 0.16582, 0.24133, 0.39228, 0.88814", \
                        "0.16521, 0.18172, 0.21618, 0.27967, 0.39146, 0.58470, 0.99252");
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
                    values ("0.020072, 0.025237, 0.039095, 0.076188, 0.17522, 0.43963, 1.1458", \
                        "0.026958, 0.031803, 0.045227, 0.081976, 0.18084, 0.44519, 1.1513", \
                        "0.044916, 0.049309, 0.061364, 0.096488, 0.19433, 0.45825, 1.1641", \
                        "0.079962, 0.087893, 0.10289, 0.13450, 0.22786, 0.48923, 1.1941", \
                        "0.13951, 0.15420, 0.18334, 0.23020, 0.31519, 0.56585, 1.2653", \
                        "0.24318, 0.26909, 0.32098, 0.40956, 0.53619, 0.76420, 1.4399", \
                        "0.42732, 0.47109, 0.56049, 0.71680, 0.95520, 1.2729, 1.8880");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013372, 0.016260, 0.023945, 0.044404, 0.098986, 0.24474, 0.63385", \
                        "0.018898, 0.021878, 0.029581, 0.049992, 0.10453, 0.25026, 0.63933", \
                        "0.027974, 0.032628, 0.042328, 0.063103, 0.11747, 0.26303, 0.65215", \
                        "0.039824, 0.047286, 0.062886, 0.091910, 0.14778, 0.29290, 0.68166", \
                        "0.053206, 0.065216, 0.090191, 0.13631, 0.21467, 0.36277, 0.75037", \
                        "0.060483, 0.080449, 0.12116, 0.19503, 0.31908, 0.51969, 0.91122", \
                        "0.036826, 0.070345, 0.13869, 0.25981, 0.45857, 0.77572, 1.2779");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035120, 0.047247, 0.079921, 0.16719, 0.40048, 1.0231, 2.6857", \
                        "0.036651, 0.048047, 0.079913, 0.16721, 0.40055, 1.0231, 2.6858", \
                        "0.044694, 0.055016, 0.083829, 0.16752, 0.40054, 1.0232, 2.6858", \
                        "0.064956, 0.075584, 0.10302, 0.17825, 0.40107, 1.0230, 2.6859", \
                        "0.10421, 0.11878, 0.14966, 0.22357, 0.42438, 1.0235, 2.6859", \
                        "0.17207, 0.19459, 0.24155, 0.33067, 0.52838, 1.0698, 2.6860", \
                        "0.28653, 0.32386, 0.40000, 0.53741, 0.77531, 1.3014, 2.7698");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011808, 0.015816, 0.026566, 0.055316, 0.13211, 0.33730, 0.88507", \
                        "0.013121, 0.016660, 0.026667, 0.055326, 0.13212, 0.33724, 0.88504", \
                        "0.019041, 0.022310, 0.030526, 0.056059, 0.13212, 0.33721, 0.88535", \
                        "0.030713, 0.035342, 0.045438, 0.066795, 0.13397, 0.33721, 0.88503", \
                        "0.052145, 0.059004, 0.073656, 0.10207, 0.15884, 0.34002, 0.88517", \
                        "0.091776, 0.10219, 0.12375, 0.16615, 0.24165, 0.39235, 0.88813", \
                        "0.16584, 0.18238, 0.21672, 0.28013, 0.39188, 0.58502, 0.99269");
                }
            }
        }
    }
}
