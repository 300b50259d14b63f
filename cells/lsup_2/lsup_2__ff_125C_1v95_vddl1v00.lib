/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v00") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 2.8365;
        leakage_power () {
            value : 4.1957;
            when : "!A";
        }
        leakage_power () {
            value : 1.4774;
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
            capacitance : 0.0047658;
            rise_capacitance : 0.0047659;
            fall_capacitance : 0.0047656;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29275;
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
                    values ("0.15022, 0.15766, 0.17609, 0.21643, 0.30242, 0.54891, 1.2710", \
                        "0.15726, 0.16473, 0.18314, 0.22352, 0.30950, 0.55599, 1.2780", \
                        "0.17426, 0.18173, 0.20014, 0.24052, 0.32644, 0.57296, 1.2950", \
                        "0.21577, 0.22326, 0.24165, 0.28197, 0.36782, 0.61424, 1.3364", \
                        "0.31941, 0.32686, 0.34516, 0.38520, 0.47083, 0.71691, 1.4390", \
                        "0.57557, 0.58274, 0.60040, 0.63902, 0.72339, 0.96810, 1.6892", \
                        "1.1513, 1.1585, 1.1761, 1.2143, 1.2971, 1.5387, 2.2567");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46070, 0.46542, 0.47665, 0.50072, 0.55019, 0.65921, 0.94750", \
                        "0.46521, 0.46997, 0.48124, 0.50530, 0.55478, 0.66382, 0.95222", \
                        "0.47716, 0.48190, 0.49316, 0.51722, 0.56676, 0.67578, 0.96419", \
                        "0.50857, 0.51332, 0.52452, 0.54858, 0.59804, 0.70705, 0.99548", \
                        "0.58780, 0.59254, 0.60374, 0.62780, 0.67727, 0.78620, 1.0745", \
                        "0.77634, 0.78112, 0.79232, 0.81641, 0.86596, 0.97490, 1.2631", \
                        "1.1324, 1.1371, 1.1484, 1.1725, 1.2222, 1.3313, 1.6195");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.047327, 0.052817, 0.067699, 0.099291, 0.19934, 0.54350, 1.5597", \
                        "0.047386, 0.052818, 0.067707, 0.099327, 0.19934, 0.54353, 1.5600", \
                        "0.047402, 0.052812, 0.067706, 0.099321, 0.19928, 0.54354, 1.5599", \
                        "0.047245, 0.052674, 0.067609, 0.099232, 0.19922, 0.54365, 1.5595", \
                        "0.046559, 0.051957, 0.066855, 0.098681, 0.19924, 0.54369, 1.5598", \
                        "0.043313, 0.049032, 0.064091, 0.096544, 0.19879, 0.54380, 1.5598", \
                        "0.048168, 0.053380, 0.067255, 0.098733, 0.19971, 0.54385, 1.5596");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028461, 0.031602, 0.039285, 0.057310, 0.10087, 0.22273, 0.60121", \
                        "0.028469, 0.031585, 0.039288, 0.057327, 0.10088, 0.22273, 0.60114", \
                        "0.028462, 0.031608, 0.039318, 0.057316, 0.10089, 0.22267, 0.60116", \
                        "0.028478, 0.031608, 0.039321, 0.057325, 0.10088, 0.22273, 0.60115", \
                        "0.028474, 0.031610, 0.039301, 0.057340, 0.10091, 0.22273, 0.60114", \
                        "0.028484, 0.031619, 0.039311, 0.057343, 0.10089, 0.22273, 0.60105", \
                        "0.028691, 0.031811, 0.039557, 0.057563, 0.10112, 0.22284, 0.60124");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057918, 0.058888, 0.062760, 0.076541, 0.12011, 0.25011, 0.63013", \
                        "0.057855, 0.058835, 0.062694, 0.076491, 0.12003, 0.25008, 0.63013", \
                        "0.057939, 0.058898, 0.062773, 0.076559, 0.12011, 0.25015, 0.63019", \
                        "0.058728, 0.059698, 0.063569, 0.077366, 0.12088, 0.25086, 0.63095", \
                        "0.062731, 0.063725, 0.067646, 0.081450, 0.12487, 0.25468, 0.63475", \
                        "0.077668, 0.078727, 0.082737, 0.096480, 0.13936, 0.26830, 0.64789", \
                        "0.11275, 0.11378, 0.11766, 0.13104, 0.17302, 0.30026, 0.67817");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.071582, 0.069193, 0.062835, 0.046243, 0.00093339, -0.12965, -0.50980", \
                        "0.071269, 0.068893, 0.062535, 0.045929, 0.00064156, -0.12993, -0.51012", \
                        "0.070768, 0.068387, 0.062029, 0.045414, 0.00013052, -0.13046, -0.51059", \
                        "0.070120, 0.067742, 0.061376, 0.044779, -0.00054192, -0.13113, -0.51124", \
                        "0.069492, 0.067132, 0.060745, 0.044148, -0.0011805, -0.13174, -0.51187", \
                        "0.070954, 0.068577, 0.062200, 0.045607, 0.00028574, -0.13026, -0.51038", \
                        "0.078960, 0.076553, 0.070182, 0.053535, 0.0081733, -0.12232, -0.50239");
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
                    values ("0.15022, 0.15766, 0.17609, 0.21643, 0.30242, 0.54891, 1.2710", \
                        "0.15726, 0.16473, 0.18314, 0.22352, 0.30950, 0.55599, 1.2780", \
                        "0.17426, 0.18173, 0.20014, 0.24052, 0.32644, 0.57296, 1.2950", \
                        "0.21577, 0.22326, 0.24165, 0.28197, 0.36782, 0.61424, 1.3364", \
                        "0.31941, 0.32686, 0.34516, 0.38520, 0.47083, 0.71691, 1.4390", \
                        "0.57557, 0.58274, 0.60040, 0.63902, 0.72339, 0.96810, 1.6892", \
                        "1.1513, 1.1585, 1.1761, 1.2143, 1.2971, 1.5387, 2.2567");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46070, 0.46542, 0.47665, 0.50072, 0.55019, 0.65921, 0.94750", \
                        "0.46521, 0.46997, 0.48124, 0.50530, 0.55478, 0.66382, 0.95222", \
                        "0.47716, 0.48190, 0.49316, 0.51722, 0.56676, 0.67578, 0.96419", \
                        "0.50857, 0.51332, 0.52452, 0.54858, 0.59804, 0.70705, 0.99548", \
                        "0.58780, 0.59254, 0.60374, 0.62780, 0.67727, 0.78620, 1.0745", \
                        "0.77634, 0.78112, 0.79232, 0.81641, 0.86596, 0.97490, 1.2631", \
                        "1.1324, 1.1371, 1.1484, 1.1725, 1.2222, 1.3313, 1.6195");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.047327, 0.052817, 0.067699, 0.099291, 0.19934, 0.54350, 1.5597", \
                        "0.047386, 0.052818, 0.067707, 0.099327, 0.19934, 0.54353, 1.5600", \
                        "0.047402, 0.052812, 0.067706, 0.099321, 0.19928, 0.54354, 1.5599", \
                        "0.047245, 0.052674, 0.067609, 0.099232, 0.19922, 0.54365, 1.5595", \
                        "0.046559, 0.051957, 0.066855, 0.098681, 0.19924, 0.54369, 1.5598", \
                        "0.043313, 0.049032, 0.064091, 0.096544, 0.19879, 0.54380, 1.5598", \
                        "0.048168, 0.053380, 0.067255, 0.098733, 0.19971, 0.54385, 1.5596");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028461, 0.031602, 0.039285, 0.057310, 0.10087, 0.22273, 0.60121", \
                        "0.028469, 0.031585, 0.039288, 0.057327, 0.10088, 0.22273, 0.60114", \
                        "0.028462, 0.031608, 0.039318, 0.057316, 0.10089, 0.22267, 0.60116", \
                        "0.028478, 0.031608, 0.039321, 0.057325, 0.10088, 0.22273, 0.60115", \
                        "0.028474, 0.031610, 0.039301, 0.057340, 0.10091, 0.22273, 0.60114", \
                        "0.028484, 0.031619, 0.039311, 0.057343, 0.10089, 0.22273, 0.60105", \
                        "0.028691, 0.031811, 0.039557, 0.057563, 0.10112, 0.22284, 0.60124");
                }
            }
        }
    }
}
