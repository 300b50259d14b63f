/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95") {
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
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.037414;
        leakage_power () {
            value : 0.037070;
            when : "!A";
        }
        leakage_power () {
            value : 0.037758;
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
            capacitance : 0.0048188;
            rise_capacitance : 0.0048201;
            fall_capacitance : 0.0048174;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13938;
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
                    values ("0.034555, 0.041665, 0.059652, 0.10506, 0.22393, 0.53969, 1.3824", \
                        "0.038787, 0.045786, 0.063710, 0.10924, 0.22829, 0.54415, 1.3868", \
                        "0.046181, 0.053099, 0.070869, 0.11641, 0.23562, 0.55174, 1.3945", \
                        "0.055856, 0.062780, 0.080569, 0.12609, 0.24537, 0.56172, 1.4047", \
                        "0.066903, 0.074251, 0.092111, 0.13740, 0.25676, 0.57331, 1.4165", \
                        "0.074415, 0.083795, 0.10316, 0.14812, 0.26697, 0.58354, 1.4270", \
                        "0.068908, 0.081026, 0.10448, 0.14974, 0.26752, 0.58353, 1.4271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16216, 0.16800, 0.18011, 0.20322, 0.24833, 0.34894, 0.60717", \
                        "0.16398, 0.16979, 0.18190, 0.20498, 0.25008, 0.35069, 0.60884", \
                        "0.17435, 0.18016, 0.19225, 0.21532, 0.26040, 0.36102, 0.61920", \
                        "0.20014, 0.20595, 0.21803, 0.24109, 0.28618, 0.38679, 0.64497", \
                        "0.24446, 0.25030, 0.26239, 0.28548, 0.33058, 0.43120, 0.68930", \
                        "0.31724, 0.32306, 0.33518, 0.35835, 0.40367, 0.50477, 0.76338", \
                        "0.45508, 0.46094, 0.47307, 0.49628, 0.54163, 0.64261, 0.90156");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020521, 0.029652, 0.053354, 0.11644, 0.28551, 0.73779, 1.9459", \
                        "0.020583, 0.029656, 0.053347, 0.11633, 0.28554, 0.73794, 1.9463", \
                        "0.020910, 0.029837, 0.053378, 0.11636, 0.28577, 0.73784, 1.9460", \
                        "0.022123, 0.030661, 0.053984, 0.11654, 0.28579, 0.73777, 1.9460", \
                        "0.026116, 0.033622, 0.055215, 0.11713, 0.28600, 0.73808, 1.9463", \
                        "0.035826, 0.042343, 0.060332, 0.11789, 0.28615, 0.73825, 1.9462", \
                        "0.050369, 0.057104, 0.071242, 0.12119, 0.28612, 0.73838, 1.9463");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021619, 0.025478, 0.033738, 0.051723, 0.095078, 0.21390, 0.54834", \
                        "0.021635, 0.025470, 0.033744, 0.051747, 0.095083, 0.21392, 0.54827", \
                        "0.021633, 0.025460, 0.033756, 0.051727, 0.095084, 0.21391, 0.54829", \
                        "0.021650, 0.025472, 0.033757, 0.051776, 0.095119, 0.21389, 0.54828", \
                        "0.021841, 0.025613, 0.033893, 0.051855, 0.095123, 0.21391, 0.54833", \
                        "0.021761, 0.025610, 0.033963, 0.052050, 0.095577, 0.21476, 0.54864", \
                        "0.021893, 0.025766, 0.034067, 0.052165, 0.095608, 0.21456, 0.54956");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027963, 0.029700, 0.034185, 0.045755, 0.076109, 0.15692, 0.37254", \
                        "0.027948, 0.029659, 0.034128, 0.045723, 0.076132, 0.15697, 0.37261", \
                        "0.028197, 0.029875, 0.034310, 0.045921, 0.076397, 0.15728, 0.37294", \
                        "0.029621, 0.031264, 0.035640, 0.047214, 0.077721, 0.15868, 0.37440", \
                        "0.033565, 0.035147, 0.039432, 0.050923, 0.081412, 0.16241, 0.37819", \
                        "0.042956, 0.044467, 0.048643, 0.059999, 0.090399, 0.17140, 0.38723", \
                        "0.064489, 0.065903, 0.069933, 0.081081, 0.11127, 0.19218, 0.40804");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051399, 0.049902, 0.045848, 0.034835, 0.0048280, -0.075827, -0.29150", \
                        "0.050094, 0.048563, 0.044505, 0.033485, 0.0034673, -0.077184, -0.29269", \
                        "0.049235, 0.047718, 0.043657, 0.032615, 0.0025818, -0.078050, -0.29356", \
                        "0.049352, 0.047836, 0.043763, 0.032719, 0.0026947, -0.077952, -0.29351", \
                        "0.050453, 0.048919, 0.044853, 0.033783, 0.0037781, -0.076850, -0.29240", \
                        "0.053137, 0.051604, 0.047528, 0.036468, 0.0064389, -0.074165, -0.28970", \
                        "0.059839, 0.058311, 0.054227, 0.043164, 0.013135, -0.067488, -0.28300");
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
                    values ("0.034555, 0.041665, 0.059652, 0.10506, 0.22393, 0.53969, 1.3824", \
                        "0.038787, 0.045786, 0.063710, 0.10924, 0.22829, 0.54415, 1.3868", \
                        "0.046181, 0.053099, 0.070869, 0.11641, 0.23562, 0.55174, 1.3945", \
                        "0.055856, 0.062780, 0.080569, 0.12609, 0.24537, 0.56172, 1.4047", \
                        "0.066903, 0.074251, 0.092111, 0.13740, 0.25676, 0.57331, 1.4165", \
                        "0.074415, 0.083795, 0.10316, 0.14812, 0.26697, 0.58354, 1.4270", \
                        "0.068908, 0.081026, 0.10448, 0.14974, 0.26752, 0.58353, 1.4271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16216, 0.16800, 0.18011, 0.20322, 0.24833, 0.34894, 0.60717", \
                        "0.16398, 0.16979, 0.18190, 0.20498, 0.25008, 0.35069, 0.60884", \
                        "0.17435, 0.18016, 0.19225, 0.21532, 0.26040, 0.36102, 0.61920", \
                        "0.20014, 0.20595, 0.21803, 0.24109, 0.28618, 0.38679, 0.64497", \
                        "0.24446, 0.25030, 0.26239, 0.28548, 0.33058, 0.43120, 0.68930", \
                        "0.31724, 0.32306, 0.33518, 0.35835, 0.40367, 0.50477, 0.76338", \
                        "0.45508, 0.46094, 0.47307, 0.49628, 0.54163, 0.64261, 0.90156");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020521, 0.029652, 0.053354, 0.11644, 0.28551, 0.73779, 1.9459", \
                        "0.020583, 0.029656, 0.053347, 0.11633, 0.28554, 0.73794, 1.9463", \
                        "0.020910, 0.029837, 0.053378, 0.11636, 0.28577, 0.73784, 1.9460", \
                        "0.022123, 0.030661, 0.053984, 0.11654, 0.28579, 0.73777, 1.9460", \
                        "0.026116, 0.033622, 0.055215, 0.11713, 0.28600, 0.73808, 1.9463", \
                        "0.035826, 0.042343, 0.060332, 0.11789, 0.28615, 0.73825, 1.9462", \
                        "0.050369, 0.057104, 0.071242, 0.12119, 0.28612, 0.73838, 1.9463");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021619, 0.025478, 0.033738, 0.051723, 0.095078, 0.21390, 0.54834", \
                        "0.021635, 0.025470, 0.033744, 0.051747, 0.095083, 0.21392, 0.54827", \
                        "0.021633, 0.025460, 0.033756, 0.051727, 0.095084, 0.21391, 0.54829", \
                        "0.021650, 0.025472, 0.033757, 0.051776, 0.095119, 0.21389, 0.54828", \
                        "0.021841, 0.025613, 0.033893, 0.051855, 0.095123, 0.21391, 0.54833", \
                        "0.021761, 0.025610, 0.033963, 0.052050, 0.095577, 0.21476, 0.54864", \
                        "0.021893, 0.025766, 0.034067, 0.052165, 0.095608, 0.21456, 0.54956");
                }
            }
        }
    }
}
