/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ff_027C_1v95") {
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
    nom_temperature : 27.000;
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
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
        cell_leakage_power : 0.014951;
        leakage_power () {
            value : 0.029903;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.029903;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.018754;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.011148;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.011148;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018754;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : -0.000000024525;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : -0.000000024525;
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
            capacitance : 0.0051072;
            rise_capacitance : 0.0051071;
            fall_capacitance : 0.0051072;
            max_transition : 0.80064;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0054353;
            rise_capacitance : 0.0054349;
            fall_capacitance : 0.0054357;
            max_transition : 0.80657;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0023095;
            rise_capacitance : 0.0023094;
            fall_capacitance : 0.0023096;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0023835;
            rise_capacitance : 0.0023831;
            fall_capacitance : 0.0023839;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.086632;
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
                    values ("0.013680, 0.016922, 0.026110, 0.051924, 0.12215, 0.31028, 0.81339", \
                        "0.016085, 0.019107, 0.027169, 0.051403, 0.12064, 0.30841, 0.81120", \
                        "0.019544, 0.023558, 0.033070, 0.054458, 0.11914, 0.30472, 0.80660", \
                        "0.022332, 0.027407, 0.039876, 0.067562, 0.12557, 0.30034, 0.79756", \
                        "0.024292, 0.030113, 0.044866, 0.080550, 0.15591, 0.31145, 0.78534", \
                        "0.025671, 0.031874, 0.048120, 0.089229, 0.18593, 0.38326, 0.80093", \
                        "0.026777, 0.033366, 0.050623, 0.094781, 0.20571, 0.46070, 0.96753");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012003, 0.014518, 0.021205, 0.039175, 0.087276, 0.21586, 0.55917", \
                        "0.015862, 0.018418, 0.024811, 0.042357, 0.090198, 0.21861, 0.56195", \
                        "0.021101, 0.024906, 0.033428, 0.051023, 0.097534, 0.22530, 0.56833", \
                        "0.026293, 0.031669, 0.044087, 0.069708, 0.11755, 0.24207, 0.58363", \
                        "0.030270, 0.037291, 0.054144, 0.090771, 0.16085, 0.28721, 0.62167", \
                        "0.031346, 0.039650, 0.060735, 0.10960, 0.20962, 0.39201, 0.72277", \
                        "0.029811, 0.038082, 0.060830, 0.11985, 0.25315, 0.51496, 0.97640");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037355, 0.045849, 0.069742, 0.13714, 0.31931, 0.80631, 2.1067", \
                        "0.046514, 0.054033, 0.075706, 0.13891, 0.31938, 0.80627, 2.1067", \
                        "0.074075, 0.080021, 0.097793, 0.15392, 0.32262, 0.80631, 2.1067", \
                        "0.14526, 0.15018, 0.16316, 0.20760, 0.35630, 0.81081, 2.1067", \
                        "0.30554, 0.31197, 0.32761, 0.36194, 0.47862, 0.88155, 2.1120", \
                        "0.67213, 0.67835, 0.69561, 0.73993, 0.83368, 1.1525, 2.2528", \
                        "1.5206, 1.5262, 1.5416, 1.5862, 1.7049, 1.9560, 2.8433");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014901, 0.018444, 0.028390, 0.056036, 0.13010, 0.32822, 0.85694", \
                        "0.019958, 0.022383, 0.030430, 0.056153, 0.13010, 0.32802, 0.85726", \
                        "0.041807, 0.041449, 0.043917, 0.062420, 0.13034, 0.32806, 0.85673", \
                        "0.10522, 0.10247, 0.098002, 0.098007, 0.14466, 0.32811, 0.85745", \
                        "0.26300, 0.25834, 0.24733, 0.22992, 0.22645, 0.35697, 0.85746", \
                        "0.63103, 0.62593, 0.61260, 0.58055, 0.53067, 0.53245, 0.90742", \
                        "1.4801, 1.4749, 1.4611, 1.4250, 1.3386, 1.2144, 1.2714");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0045383, -0.0061262, -0.010366, -0.021689, -0.051925, -0.13266, -0.34825", \
                        "-0.0045389, -0.0061267, -0.010367, -0.021689, -0.051925, -0.13266, -0.34825", \
                        "-0.0045388, -0.0061268, -0.010367, -0.021689, -0.051925, -0.13266, -0.34825", \
                        "-0.0045390, -0.0061268, -0.010367, -0.021689, -0.051925, -0.13266, -0.34825", \
                        "-0.0045388, -0.0061277, -0.010368, -0.021690, -0.051925, -0.13266, -0.34825", \
                        "-0.0045393, -0.0061275, -0.010367, -0.021690, -0.051924, -0.13266, -0.34826", \
                        "-0.0045399, -0.0061278, -0.010367, -0.021690, -0.051924, -0.13266, -0.34825");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0026379, 0.0010494, -0.0031905, -0.014513, -0.044747, -0.12548, -0.34108", \
                        "0.0026381, 0.0010502, -0.0031901, -0.014513, -0.044747, -0.12548, -0.34108", \
                        "0.0026382, 0.0010506, -0.0031897, -0.014512, -0.044747, -0.12548, -0.34108", \
                        "0.0026383, 0.0010509, -0.0031896, -0.014512, -0.044747, -0.12548, -0.34108", \
                        "0.0026373, 0.0010509, -0.0031896, -0.014512, -0.044746, -0.12548, -0.34108", \
                        "0.0026386, 0.0010508, -0.0031900, -0.014512, -0.044746, -0.12548, -0.34108", \
                        "0.0026390, 0.0010510, -0.0031895, -0.014512, -0.044747, -0.12548, -0.34108");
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
                    values ("0.013671, 0.016912, 0.026110, 0.051914, 0.12212, 0.31024, 0.81331", \
                        "0.016085, 0.019106, 0.027165, 0.051403, 0.12064, 0.30840, 0.81116", \
                        "0.019542, 0.023558, 0.033070, 0.054455, 0.11914, 0.30472, 0.80660", \
                        "0.022330, 0.027407, 0.039875, 0.067561, 0.12557, 0.30034, 0.79756", \
                        "0.024292, 0.030113, 0.044866, 0.080550, 0.15589, 0.31141, 0.78534", \
                        "0.025668, 0.031874, 0.048119, 0.089229, 0.18593, 0.38324, 0.80093", \
                        "0.026777, 0.033366, 0.050621, 0.094781, 0.20571, 0.46070, 0.96753");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012000, 0.014515, 0.021205, 0.039175, 0.087276, 0.21583, 0.55917", \
                        "0.015862, 0.018418, 0.024811, 0.042346, 0.090198, 0.21858, 0.56184", \
                        "0.021101, 0.024906, 0.033428, 0.051023, 0.097523, 0.22530, 0.56832", \
                        "0.026293, 0.031669, 0.044087, 0.069708, 0.11754, 0.24207, 0.58354", \
                        "0.030270, 0.037291, 0.054144, 0.090771, 0.16085, 0.28721, 0.62167", \
                        "0.031346, 0.039650, 0.060735, 0.10960, 0.20962, 0.39201, 0.72274", \
                        "0.029811, 0.038082, 0.060830, 0.11985, 0.25315, 0.51495, 0.97639");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037355, 0.045849, 0.069739, 0.13714, 0.31931, 0.80631, 2.1067", \
                        "0.046514, 0.054033, 0.075633, 0.13891, 0.31938, 0.80618, 2.1067", \
                        "0.074066, 0.080017, 0.097783, 0.15392, 0.32261, 0.80624, 2.1067", \
                        "0.14526, 0.15018, 0.16316, 0.20751, 0.35617, 0.81081, 2.1067", \
                        "0.30554, 0.31197, 0.32761, 0.36194, 0.47862, 0.88134, 2.1120", \
                        "0.67213, 0.67835, 0.69561, 0.73993, 0.83368, 1.1524, 2.2528", \
                        "1.5206, 1.5262, 1.5416, 1.5862, 1.7049, 1.9560, 2.8433");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014897, 0.018443, 0.028385, 0.056036, 0.13010, 0.32804, 0.85694", \
                        "0.019954, 0.022363, 0.030399, 0.056153, 0.13010, 0.32792, 0.85673", \
                        "0.041803, 0.041445, 0.043913, 0.062420, 0.13034, 0.32806, 0.85673", \
                        "0.10521, 0.10246, 0.097997, 0.098004, 0.14464, 0.32811, 0.85685", \
                        "0.26300, 0.25834, 0.24733, 0.22991, 0.22645, 0.35697, 0.85746", \
                        "0.63103, 0.62593, 0.61260, 0.58054, 0.53067, 0.53245, 0.90742", \
                        "1.4801, 1.4749, 1.4611, 1.4250, 1.3386, 1.2144, 1.2714");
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
                    values ("0.013680, 0.016922, 0.026099, 0.051924, 0.12215, 0.31028, 0.81339", \
                        "0.016083, 0.019107, 0.027169, 0.051402, 0.12064, 0.30841, 0.81120", \
                        "0.019544, 0.023558, 0.033070, 0.054458, 0.11912, 0.30467, 0.80635", \
                        "0.022332, 0.027407, 0.039876, 0.067562, 0.12552, 0.30034, 0.79745", \
                        "0.024292, 0.030111, 0.044863, 0.080549, 0.15591, 0.31145, 0.78517", \
                        "0.025671, 0.031872, 0.048120, 0.089226, 0.18593, 0.38326, 0.80087", \
                        "0.026777, 0.033365, 0.050623, 0.094780, 0.20571, 0.46067, 0.96753");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012003, 0.014518, 0.021203, 0.039170, 0.087268, 0.21586, 0.55907", \
                        "0.015860, 0.018416, 0.024807, 0.042357, 0.090195, 0.21861, 0.56195", \
                        "0.021100, 0.024899, 0.033428, 0.051023, 0.097534, 0.22530, 0.56833", \
                        "0.026292, 0.031668, 0.044086, 0.069707, 0.11755, 0.24205, 0.58363", \
                        "0.030270, 0.037290, 0.054143, 0.090769, 0.16085, 0.28718, 0.62162", \
                        "0.031345, 0.039649, 0.060735, 0.10960, 0.20962, 0.39201, 0.72277", \
                        "0.029811, 0.038082, 0.060829, 0.11985, 0.25315, 0.51496, 0.97640");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037338, 0.045827, 0.069742, 0.13696, 0.31921, 0.80629, 2.1065", \
                        "0.046504, 0.054022, 0.075706, 0.13885, 0.31934, 0.80627, 2.1067", \
                        "0.074075, 0.080021, 0.097793, 0.15376, 0.32262, 0.80631, 2.1067", \
                        "0.14526, 0.15018, 0.16316, 0.20760, 0.35630, 0.81080, 2.1067", \
                        "0.30554, 0.31197, 0.32761, 0.36194, 0.47836, 0.88155, 2.1119", \
                        "0.67213, 0.67835, 0.69561, 0.73993, 0.83368, 1.1525, 2.2527", \
                        "1.5206, 1.5262, 1.5416, 1.5862, 1.7049, 1.9559, 2.8433");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014901, 0.018444, 0.028390, 0.056026, 0.13007, 0.32822, 0.85669", \
                        "0.019958, 0.022383, 0.030430, 0.056135, 0.13010, 0.32802, 0.85726", \
                        "0.041807, 0.041449, 0.043917, 0.062397, 0.13026, 0.32795, 0.85645", \
                        "0.10522, 0.10247, 0.098002, 0.098007, 0.14466, 0.32809, 0.85745", \
                        "0.26300, 0.25834, 0.24733, 0.22992, 0.22644, 0.35677, 0.85685", \
                        "0.63103, 0.62593, 0.61260, 0.58055, 0.53067, 0.53245, 0.90736", \
                        "1.4801, 1.4749, 1.4611, 1.4250, 1.3386, 1.2144, 1.2713");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013238, 0.016439, 0.025555, 0.051181, 0.12083, 0.30760, 0.80668", \
                        "0.015594, 0.018597, 0.026631, 0.050678, 0.11934, 0.30567, 0.80456", \
                        "0.019009, 0.022999, 0.032503, 0.053802, 0.11797, 0.30200, 0.80000", \
                        "0.021748, 0.026800, 0.039266, 0.066893, 0.12452, 0.29792, 0.79104", \
                        "0.023791, 0.029519, 0.044246, 0.079842, 0.15492, 0.30931, 0.77926", \
                        "0.025177, 0.031355, 0.047553, 0.088546, 0.18502, 0.38153, 0.79598", \
                        "0.026260, 0.032838, 0.050092, 0.094169, 0.20490, 0.45918, 0.96379");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011775, 0.014288, 0.020975, 0.038915, 0.086967, 0.21540, 0.55840", \
                        "0.015544, 0.018146, 0.024572, 0.042085, 0.089870, 0.21815, 0.56112", \
                        "0.020786, 0.024611, 0.033199, 0.050751, 0.097178, 0.22482, 0.56745", \
                        "0.025924, 0.031296, 0.043748, 0.069354, 0.11719, 0.24151, 0.58267", \
                        "0.029850, 0.036809, 0.053667, 0.090289, 0.16035, 0.28659, 0.62057", \
                        "0.030784, 0.039107, 0.060195, 0.10902, 0.20893, 0.39092, 0.72153", \
                        "0.029282, 0.037558, 0.060258, 0.11918, 0.25228, 0.51349, 0.97442");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036794, 0.045146, 0.068780, 0.13526, 0.31503, 0.79536, 2.0783", \
                        "0.045789, 0.053225, 0.074706, 0.13703, 0.31503, 0.79536, 2.0783", \
                        "0.073364, 0.079207, 0.096795, 0.15196, 0.31820, 0.79529, 2.0784", \
                        "0.14452, 0.14935, 0.16201, 0.20575, 0.35198, 0.80007, 2.0783", \
                        "0.30465, 0.31098, 0.32644, 0.36026, 0.47454, 0.87104, 2.0835", \
                        "0.67125, 0.67735, 0.69432, 0.73801, 0.83018, 1.1428, 2.2252", \
                        "1.5197, 1.5252, 1.5403, 1.5841, 1.7011, 1.9480, 2.8183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015046, 0.018518, 0.028434, 0.056014, 0.12999, 0.32795, 0.85628", \
                        "0.020218, 0.022606, 0.030514, 0.056162, 0.13007, 0.32784, 0.85604", \
                        "0.042433, 0.042012, 0.044190, 0.062535, 0.13024, 0.32791, 0.85547", \
                        "0.10595, 0.10327, 0.098845, 0.098521, 0.14498, 0.32799, 0.85624", \
                        "0.26385, 0.25920, 0.24840, 0.23119, 0.22738, 0.35694, 0.85628", \
                        "0.63186, 0.62686, 0.61379, 0.58218, 0.53290, 0.53307, 0.90594", \
                        "1.4809, 1.4758, 1.4623, 1.4269, 1.3417, 1.2189, 1.2737");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0051180, -0.0067033, -0.010944, -0.022268, -0.052504, -0.13324, -0.34883", \
                        "-0.0051184, -0.0067052, -0.010945, -0.022268, -0.052504, -0.13324, -0.34883", \
                        "-0.0051179, -0.0067058, -0.010946, -0.022268, -0.052504, -0.13324, -0.34883", \
                        "-0.0051183, -0.0067061, -0.010947, -0.022269, -0.052504, -0.13324, -0.34883", \
                        "-0.0051183, -0.0067071, -0.010947, -0.022269, -0.052504, -0.13324, -0.34883", \
                        "-0.0051187, -0.0067070, -0.010946, -0.022270, -0.052504, -0.13324, -0.34883", \
                        "-0.0051195, -0.0067074, -0.010947, -0.022269, -0.052504, -0.13324, -0.34883");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0032169, 0.0016269, -0.0026129, -0.013934, -0.044168, -0.12491, -0.34050", \
                        "0.0032173, 0.0016289, -0.0026115, -0.013934, -0.044168, -0.12491, -0.34050", \
                        "0.0032171, 0.0016294, -0.0026106, -0.013933, -0.044168, -0.12490, -0.34050", \
                        "0.0032178, 0.0016296, -0.0026101, -0.013933, -0.044167, -0.12490, -0.34050", \
                        "0.0032172, 0.0016301, -0.0026102, -0.013933, -0.044167, -0.12490, -0.34050", \
                        "0.0032177, 0.0016300, -0.0026107, -0.013933, -0.044167, -0.12490, -0.34050", \
                        "0.0032183, 0.0016303, -0.0026102, -0.013933, -0.044168, -0.12490, -0.34050");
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
                    values ("0.013231, 0.016439, 0.025552, 0.051179, 0.12080, 0.30760, 0.80668", \
                        "0.015591, 0.018595, 0.026620, 0.050678, 0.11932, 0.30566, 0.80453", \
                        "0.018990, 0.022999, 0.032502, 0.053784, 0.11795, 0.30196, 0.80000", \
                        "0.021748, 0.026800, 0.039265, 0.066892, 0.12452, 0.29792, 0.79087", \
                        "0.023791, 0.029519, 0.044246, 0.079842, 0.15492, 0.30931, 0.77926", \
                        "0.025177, 0.031353, 0.047553, 0.088546, 0.18502, 0.38153, 0.79598", \
                        "0.026260, 0.032838, 0.050091, 0.094169, 0.20490, 0.45918, 0.96378");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011772, 0.014288, 0.020975, 0.038915, 0.086967, 0.21540, 0.55840", \
                        "0.015544, 0.018146, 0.024571, 0.042085, 0.089869, 0.21815, 0.56112", \
                        "0.020786, 0.024611, 0.033199, 0.050750, 0.097178, 0.22482, 0.56745", \
                        "0.025924, 0.031296, 0.043748, 0.069354, 0.11719, 0.24151, 0.58266", \
                        "0.029850, 0.036809, 0.053667, 0.090289, 0.16035, 0.28658, 0.62057", \
                        "0.030784, 0.039107, 0.060195, 0.10902, 0.20893, 0.39092, 0.72153", \
                        "0.029282, 0.037558, 0.060258, 0.11918, 0.25228, 0.51349, 0.97442");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036793, 0.045096, 0.068780, 0.13525, 0.31503, 0.79536, 2.0783", \
                        "0.045789, 0.053187, 0.074706, 0.13698, 0.31503, 0.79535, 2.0783", \
                        "0.073364, 0.079203, 0.096795, 0.15196, 0.31820, 0.79525, 2.0782", \
                        "0.14452, 0.14935, 0.16201, 0.20575, 0.35189, 0.80007, 2.0780", \
                        "0.30465, 0.31098, 0.32644, 0.36026, 0.47454, 0.87104, 2.0835", \
                        "0.67125, 0.67735, 0.69432, 0.73801, 0.83018, 1.1428, 2.2252", \
                        "1.5197, 1.5252, 1.5403, 1.5841, 1.7011, 1.9480, 2.8183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015045, 0.018518, 0.028424, 0.056014, 0.12999, 0.32795, 0.85628", \
                        "0.020214, 0.022601, 0.030514, 0.056153, 0.13007, 0.32784, 0.85604", \
                        "0.042428, 0.042008, 0.044184, 0.062535, 0.13017, 0.32791, 0.85545", \
                        "0.10595, 0.10326, 0.098839, 0.098519, 0.14498, 0.32799, 0.85618", \
                        "0.26385, 0.25920, 0.24839, 0.23118, 0.22738, 0.35689, 0.85628", \
                        "0.63186, 0.62686, 0.61378, 0.58217, 0.53290, 0.53306, 0.90581", \
                        "1.4809, 1.4758, 1.4623, 1.4269, 1.3417, 1.2189, 1.2737");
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
                    values ("0.013238, 0.016428, 0.025555, 0.051181, 0.12083, 0.30750, 0.80666", \
                        "0.015594, 0.018597, 0.026631, 0.050671, 0.11934, 0.30567, 0.80456", \
                        "0.019009, 0.022997, 0.032503, 0.053802, 0.11797, 0.30200, 0.79996", \
                        "0.021747, 0.026800, 0.039266, 0.066893, 0.12450, 0.29791, 0.79104", \
                        "0.023791, 0.029517, 0.044244, 0.079841, 0.15492, 0.30931, 0.77910", \
                        "0.025177, 0.031355, 0.047553, 0.088544, 0.18502, 0.38152, 0.79590", \
                        "0.026259, 0.032837, 0.050092, 0.094168, 0.20490, 0.45917, 0.96379");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011775, 0.014288, 0.020975, 0.038909, 0.086956, 0.21539, 0.55840", \
                        "0.015543, 0.018144, 0.024572, 0.042083, 0.089870, 0.21814, 0.56112", \
                        "0.020785, 0.024610, 0.033199, 0.050751, 0.097170, 0.22482, 0.56745", \
                        "0.025920, 0.031294, 0.043747, 0.069353, 0.11718, 0.24151, 0.58267", \
                        "0.029849, 0.036808, 0.053667, 0.090287, 0.16035, 0.28659, 0.62057", \
                        "0.030784, 0.039107, 0.060195, 0.10902, 0.20893, 0.39091, 0.72152", \
                        "0.029281, 0.037557, 0.060257, 0.11918, 0.25228, 0.51348, 0.97441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036794, 0.045146, 0.068780, 0.13526, 0.31490, 0.79521, 2.0783", \
                        "0.045780, 0.053225, 0.074704, 0.13703, 0.31503, 0.79536, 2.0783", \
                        "0.073296, 0.079207, 0.096784, 0.15189, 0.31805, 0.79529, 2.0784", \
                        "0.14452, 0.14935, 0.16200, 0.20575, 0.35198, 0.80002, 2.0783", \
                        "0.30465, 0.31098, 0.32644, 0.36025, 0.47445, 0.87103, 2.0835", \
                        "0.67125, 0.67735, 0.69431, 0.73801, 0.83016, 1.1428, 2.2252", \
                        "1.5197, 1.5252, 1.5403, 1.5841, 1.7011, 1.9480, 2.8183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015046, 0.018518, 0.028434, 0.056007, 0.12996, 0.32790, 0.85609", \
                        "0.020218, 0.022606, 0.030513, 0.056162, 0.13004, 0.32781, 0.85604", \
                        "0.042433, 0.042012, 0.044190, 0.062535, 0.13024, 0.32791, 0.85547", \
                        "0.10595, 0.10327, 0.098845, 0.098521, 0.14494, 0.32798, 0.85624", \
                        "0.26385, 0.25920, 0.24840, 0.23119, 0.22737, 0.35694, 0.85628", \
                        "0.63186, 0.62686, 0.61379, 0.58218, 0.53290, 0.53307, 0.90594", \
                        "1.4809, 1.4758, 1.4623, 1.4269, 1.3417, 1.2189, 1.2737");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017558, 0.021142, 0.030914, 0.057140, 0.12762, 0.31602, 0.81874", \
                        "0.023492, 0.026757, 0.036006, 0.061847, 0.13213, 0.32029, 0.82317", \
                        "0.038865, 0.042390, 0.050384, 0.074212, 0.14312, 0.33075, 0.83345", \
                        "0.063169, 0.070518, 0.084779, 0.10860, 0.17178, 0.35605, 0.85697", \
                        "0.099497, 0.11120, 0.13732, 0.18423, 0.25094, 0.42128, 0.91481", \
                        "0.16267, 0.17923, 0.21735, 0.29571, 0.42591, 0.60022, 1.0626", \
                        "0.28599, 0.30824, 0.36019, 0.47073, 0.68420, 1.0165, 1.4637");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013726, 0.016323, 0.023156, 0.041251, 0.089444, 0.21805, 0.56127", \
                        "0.018459, 0.021010, 0.027736, 0.045698, 0.093783, 0.22235, 0.56557", \
                        "0.025204, 0.029345, 0.038298, 0.056479, 0.10413, 0.23239, 0.57566", \
                        "0.030399, 0.036905, 0.051290, 0.079080, 0.12906, 0.25621, 0.59864", \
                        "0.029339, 0.039082, 0.060750, 0.10404, 0.18096, 0.31357, 0.65353", \
                        "0.0088420, 0.023241, 0.055489, 0.12017, 0.23846, 0.43779, 0.78487", \
                        "-0.064007, -0.042858, 0.0044436, 0.10026, 0.27670, 0.58335, 1.0842");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033942, 0.043336, 0.068884, 0.13713, 0.31931, 0.80619, 2.1067", \
                        "0.036484, 0.045083, 0.069295, 0.13714, 0.31936, 0.80630, 2.1067", \
                        "0.047048, 0.054765, 0.076067, 0.13911, 0.31925, 0.80628, 2.1065", \
                        "0.068086, 0.077910, 0.10084, 0.15727, 0.32392, 0.80632, 2.1065", \
                        "0.099320, 0.11385, 0.14671, 0.21343, 0.36515, 0.81412, 2.1067", \
                        "0.14987, 0.16946, 0.21577, 0.31238, 0.49475, 0.90193, 2.1170", \
                        "0.24429, 0.26909, 0.32873, 0.46229, 0.72433, 1.2019, 2.2954");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014155, 0.017943, 0.028311, 0.056010, 0.13009, 0.32811, 0.85669", \
                        "0.016373, 0.019582, 0.028872, 0.056039, 0.13007, 0.32802, 0.85667", \
                        "0.023766, 0.027128, 0.035152, 0.058465, 0.13016, 0.32803, 0.85707", \
                        "0.036780, 0.041598, 0.052342, 0.074854, 0.13627, 0.32817, 0.85674", \
                        "0.060119, 0.066753, 0.082170, 0.11351, 0.17432, 0.33989, 0.85718", \
                        "0.10435, 0.11371, 0.13537, 0.17969, 0.26455, 0.42439, 0.87621", \
                        "0.19060, 0.20435, 0.23521, 0.29842, 0.41829, 0.63821, 1.0571");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0030658, -0.0046536, -0.0088939, -0.020216, -0.050451, -0.13119, -0.34678", \
                        "-0.0030657, -0.0046538, -0.0088939, -0.020216, -0.050451, -0.13119, -0.34678", \
                        "-0.0030657, -0.0046538, -0.0088939, -0.020216, -0.050451, -0.13119, -0.34678", \
                        "-0.0030658, -0.0046538, -0.0088939, -0.020216, -0.050451, -0.13119, -0.34678", \
                        "-0.0030641, -0.0046536, -0.0088937, -0.020216, -0.050451, -0.13119, -0.34678", \
                        "-0.0030639, -0.0046530, -0.0088937, -0.020216, -0.050451, -0.13119, -0.34678", \
                        "-0.0030645, -0.0046531, -0.0088935, -0.020216, -0.050451, -0.13119, -0.34678");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011910, -0.00039673, -0.0046369, -0.015959, -0.046194, -0.12693, -0.34252", \
                        "0.0011910, -0.00039683, -0.0046369, -0.015959, -0.046194, -0.12693, -0.34252", \
                        "0.0011910, -0.00039683, -0.0046369, -0.015959, -0.046194, -0.12693, -0.34252", \
                        "0.0011910, -0.00039690, -0.0046370, -0.015959, -0.046194, -0.12693, -0.34252", \
                        "0.0011909, -0.00039692, -0.0046371, -0.015959, -0.046194, -0.12693, -0.34252", \
                        "0.0011889, -0.00040014, -0.0046374, -0.015959, -0.046194, -0.12693, -0.34252", \
                        "0.0011907, -0.00039774, -0.0046381, -0.015960, -0.046194, -0.12693, -0.34252");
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
                    values ("0.017558, 0.021142, 0.030914, 0.057092, 0.12705, 0.31395, 0.81290", \
                        "0.023492, 0.026757, 0.036006, 0.061763, 0.13153, 0.31824, 0.81716", \
                        "0.038865, 0.042390, 0.050384, 0.074101, 0.14253, 0.32872, 0.82743", \
                        "0.063169, 0.070518, 0.084779, 0.10850, 0.17119, 0.35398, 0.85107", \
                        "0.099497, 0.11113, 0.13702, 0.18377, 0.25029, 0.41919, 0.90911", \
                        "0.16226, 0.17874, 0.21668, 0.29459, 0.42425, 0.59809, 1.0568", \
                        "0.28480, 0.30686, 0.35864, 0.46855, 0.68069, 1.0121, 1.4579");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013726, 0.016323, 0.023156, 0.041251, 0.089444, 0.21805, 0.56127", \
                        "0.018459, 0.021010, 0.027736, 0.045698, 0.093783, 0.22235, 0.56557", \
                        "0.025204, 0.029345, 0.038298, 0.056479, 0.10413, 0.23239, 0.57566", \
                        "0.030399, 0.036905, 0.051290, 0.079080, 0.12906, 0.25621, 0.59864", \
                        "0.029339, 0.039082, 0.060750, 0.10404, 0.18096, 0.31357, 0.65353", \
                        "0.0088420, 0.023241, 0.055489, 0.12017, 0.23846, 0.43779, 0.78487", \
                        "-0.064007, -0.042858, 0.0044436, 0.10026, 0.27670, 0.58335, 1.0842");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033388, 0.042678, 0.067856, 0.13494, 0.31502, 0.79516, 2.0780", \
                        "0.035953, 0.044437, 0.068351, 0.13521, 0.31496, 0.79524, 2.0779", \
                        "0.046753, 0.054163, 0.075121, 0.13707, 0.31491, 0.79537, 2.0781", \
                        "0.068049, 0.077705, 0.10013, 0.15527, 0.31934, 0.79538, 2.0781", \
                        "0.099138, 0.11345, 0.14592, 0.21160, 0.36104, 0.80327, 2.0782", \
                        "0.14930, 0.16874, 0.21469, 0.31025, 0.49027, 0.89128, 2.0892", \
                        "0.24348, 0.26799, 0.32710, 0.45948, 0.71889, 1.1904, 2.2681");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014152, 0.017943, 0.028311, 0.056010, 0.13009, 0.32811, 0.85669", \
                        "0.016331, 0.019537, 0.028825, 0.056039, 0.13007, 0.32802, 0.85667", \
                        "0.023751, 0.027128, 0.035129, 0.058451, 0.13016, 0.32803, 0.85707", \
                        "0.036780, 0.041494, 0.052317, 0.074821, 0.13627, 0.32817, 0.85674", \
                        "0.059987, 0.066627, 0.082029, 0.11351, 0.17432, 0.33989, 0.85718", \
                        "0.10395, 0.11345, 0.13506, 0.17947, 0.26455, 0.42439, 0.87621", \
                        "0.19030, 0.20416, 0.23498, 0.29825, 0.41829, 0.63821, 1.0571");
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
                    values ("0.017369, 0.020977, 0.030785, 0.057140, 0.12762, 0.31602, 0.81874", \
                        "0.023319, 0.026619, 0.035928, 0.061847, 0.13213, 0.32029, 0.82317", \
                        "0.038665, 0.042221, 0.050303, 0.074212, 0.14312, 0.33075, 0.83345", \
                        "0.063011, 0.070384, 0.084763, 0.10860, 0.17178, 0.35605, 0.85697", \
                        "0.099362, 0.11120, 0.13732, 0.18423, 0.25094, 0.42128, 0.91481", \
                        "0.16267, 0.17923, 0.21735, 0.29571, 0.42591, 0.60022, 1.0626", \
                        "0.28599, 0.30824, 0.36019, 0.47073, 0.68420, 1.0165, 1.4637");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013296, 0.015879, 0.022681, 0.040753, 0.088868, 0.21736, 0.56035", \
                        "0.018041, 0.020594, 0.027285, 0.045219, 0.093235, 0.22167, 0.56462", \
                        "0.024726, 0.028873, 0.037809, 0.056017, 0.10358, 0.23170, 0.57458", \
                        "0.029913, 0.036384, 0.050756, 0.078566, 0.12857, 0.25557, 0.59766", \
                        "0.028844, 0.038568, 0.060224, 0.10344, 0.18034, 0.31293, 0.65248", \
                        "0.0082988, 0.022656, 0.054908, 0.11955, 0.23779, 0.43715, 0.78373", \
                        "-0.065008, -0.043794, 0.0035317, 0.099404, 0.27583, 0.58235, 1.0832");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033942, 0.043336, 0.068884, 0.13713, 0.31931, 0.80619, 2.1067", \
                        "0.036484, 0.045083, 0.069295, 0.13714, 0.31936, 0.80630, 2.1067", \
                        "0.047048, 0.054765, 0.076067, 0.13911, 0.31925, 0.80628, 2.1065", \
                        "0.068086, 0.077910, 0.10084, 0.15727, 0.32392, 0.80632, 2.1065", \
                        "0.099320, 0.11385, 0.14671, 0.21343, 0.36515, 0.81412, 2.1067", \
                        "0.14987, 0.16946, 0.21577, 0.31238, 0.49475, 0.90193, 2.1170", \
                        "0.24429, 0.26909, 0.32873, 0.46229, 0.72433, 1.2019, 2.2954");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014155, 0.017942, 0.028305, 0.055968, 0.12997, 0.32768, 0.85583", \
                        "0.016373, 0.019582, 0.028872, 0.055994, 0.12995, 0.32780, 0.85594", \
                        "0.023766, 0.027110, 0.035152, 0.058465, 0.13006, 0.32776, 0.85564", \
                        "0.036779, 0.041598, 0.052342, 0.074854, 0.13622, 0.32786, 0.85572", \
                        "0.060119, 0.066753, 0.082170, 0.11344, 0.17430, 0.33957, 0.85633", \
                        "0.10435, 0.11371, 0.13537, 0.17969, 0.26453, 0.42419, 0.87495", \
                        "0.19060, 0.20435, 0.23521, 0.29842, 0.41826, 0.63794, 1.0560");
                }
            }
        }
    }
}
