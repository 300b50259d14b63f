/* gatelabs standard cells at tt_125C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v40") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.26994;
        leakage_power () {
            value : 0.27341;
            when : "!A";
        }
        leakage_power () {
            value : 0.26648;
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
            capacitance : 0.0047253;
            rise_capacitance : 0.0047302;
            fall_capacitance : 0.0047204;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12968;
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
                    values ("0.061027, 0.069203, 0.089469, 0.13886, 0.26500, 0.59920, 1.4907", \
                        "0.066958, 0.075123, 0.095361, 0.14476, 0.27101, 0.60510, 1.4967", \
                        "0.081266, 0.089358, 0.10948, 0.15886, 0.28523, 0.61950, 1.5110", \
                        "0.11460, 0.12257, 0.14245, 0.19165, 0.31817, 0.65270, 1.5444", \
                        "0.17978, 0.18868, 0.20922, 0.25831, 0.38461, 0.71928, 1.6112", \
                        "0.30621, 0.31760, 0.34071, 0.39019, 0.51601, 0.85045, 1.7424", \
                        "0.56870, 0.58256, 0.60992, 0.66067, 0.78502, 1.1185, 2.0102");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27046, 0.27868, 0.29628, 0.33105, 0.40094, 0.56162, 0.97955", \
                        "0.27296, 0.28115, 0.29876, 0.33355, 0.40341, 0.56410, 0.98214", \
                        "0.28349, 0.29171, 0.30928, 0.34403, 0.41389, 0.57457, 0.99250", \
                        "0.31436, 0.32254, 0.34010, 0.37482, 0.44470, 0.60543, 1.0234", \
                        "0.38679, 0.39500, 0.41256, 0.44726, 0.51709, 0.67782, 1.0959", \
                        "0.50958, 0.51783, 0.53548, 0.57031, 0.64018, 0.80085, 1.2190", \
                        "0.69801, 0.70622, 0.72383, 0.75859, 0.82862, 0.98970, 1.4084");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027326, 0.036934, 0.062219, 0.12868, 0.30872, 0.79348, 2.0890", \
                        "0.027335, 0.036993, 0.062215, 0.12875, 0.30881, 0.79349, 2.0892", \
                        "0.027440, 0.037041, 0.062205, 0.12876, 0.30878, 0.79340, 2.0888", \
                        "0.028388, 0.037624, 0.062428, 0.12876, 0.30879, 0.79348, 2.0889", \
                        "0.034885, 0.043050, 0.065456, 0.12949, 0.30887, 0.79352, 2.0891", \
                        "0.047911, 0.055135, 0.073922, 0.13213, 0.30937, 0.79357, 2.0892", \
                        "0.061815, 0.070237, 0.086800, 0.13763, 0.31012, 0.79425, 2.0893");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031130, 0.036832, 0.049712, 0.078710, 0.15061, 0.35029, 0.90702", \
                        "0.031130, 0.036817, 0.049720, 0.078655, 0.15062, 0.35028, 0.90694", \
                        "0.031161, 0.036818, 0.049721, 0.078734, 0.15062, 0.35041, 0.90697", \
                        "0.031136, 0.036804, 0.049727, 0.078743, 0.15058, 0.35040, 0.90690", \
                        "0.031131, 0.036835, 0.049690, 0.078732, 0.15063, 0.35022, 0.90697", \
                        "0.031346, 0.037053, 0.050002, 0.079013, 0.15069, 0.35044, 0.90688", \
                        "0.031271, 0.036974, 0.049918, 0.078969, 0.15101, 0.35104, 0.90762");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027053, 0.028471, 0.032290, 0.042163, 0.068055, 0.13685, 0.32066", \
                        "0.027014, 0.028453, 0.032250, 0.042117, 0.067999, 0.13690, 0.32063", \
                        "0.027210, 0.028631, 0.032397, 0.042267, 0.068193, 0.13710, 0.32083", \
                        "0.028433, 0.029826, 0.033531, 0.043370, 0.069334, 0.13829, 0.32206", \
                        "0.032292, 0.033612, 0.037223, 0.046961, 0.072893, 0.14191, 0.32573", \
                        "0.041246, 0.042486, 0.045966, 0.055533, 0.081324, 0.15029, 0.33416", \
                        "0.060567, 0.061720, 0.065031, 0.074349, 0.099832, 0.16855, 0.35238");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041392, 0.040056, 0.036529, 0.027105, 0.0015492, -0.067161, -0.25085", \
                        "0.040613, 0.039263, 0.035744, 0.026319, 0.00074991, -0.067972, -0.25161", \
                        "0.039775, 0.038428, 0.034895, 0.025463, -0.00011350, -0.068842, -0.25245", \
                        "0.039113, 0.037752, 0.034238, 0.024782, -0.00079087, -0.069505, -0.25317", \
                        "0.039338, 0.037991, 0.034462, 0.025010, -0.00056814, -0.069270, -0.25292", \
                        "0.040895, 0.039550, 0.036008, 0.026557, 0.00097057, -0.067728, -0.25139", \
                        "0.044360, 0.043011, 0.039470, 0.029998, 0.0044318, -0.064254, -0.24791");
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
                    values ("0.061027, 0.069203, 0.089469, 0.13886, 0.26500, 0.59920, 1.4907", \
                        "0.066958, 0.075123, 0.095361, 0.14476, 0.27101, 0.60510, 1.4967", \
                        "0.081266, 0.089358, 0.10948, 0.15886, 0.28523, 0.61950, 1.5110", \
                        "0.11460, 0.12257, 0.14245, 0.19165, 0.31817, 0.65270, 1.5444", \
                        "0.17978, 0.18868, 0.20922, 0.25831, 0.38461, 0.71928, 1.6112", \
                        "0.30621, 0.31760, 0.34071, 0.39019, 0.51601, 0.85045, 1.7424", \
                        "0.56870, 0.58256, 0.60992, 0.66067, 0.78502, 1.1185, 2.0102");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27046, 0.27868, 0.29628, 0.33105, 0.40094, 0.56162, 0.97955", \
                        "0.27296, 0.28115, 0.29876, 0.33355, 0.40341, 0.56410, 0.98214", \
                        "0.28349, 0.29171, 0.30928, 0.34403, 0.41389, 0.57457, 0.99250", \
                        "0.31436, 0.32254, 0.34010, 0.37482, 0.44470, 0.60543, 1.0234", \
                        "0.38679, 0.39500, 0.41256, 0.44726, 0.51709, 0.67782, 1.0959", \
                        "0.50958, 0.51783, 0.53548, 0.57031, 0.64018, 0.80085, 1.2190", \
                        "0.69801, 0.70622, 0.72383, 0.75859, 0.82862, 0.98970, 1.4084");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027326, 0.036934, 0.062219, 0.12868, 0.30872, 0.79348, 2.0890", \
                        "0.027335, 0.036993, 0.062215, 0.12875, 0.30881, 0.79349, 2.0892", \
                        "0.027440, 0.037041, 0.062205, 0.12876, 0.30878, 0.79340, 2.0888", \
                        "0.028388, 0.037624, 0.062428, 0.12876, 0.30879, 0.79348, 2.0889", \
                        "0.034885, 0.043050, 0.065456, 0.12949, 0.30887, 0.79352, 2.0891", \
                        "0.047911, 0.055135, 0.073922, 0.13213, 0.30937, 0.79357, 2.0892", \
                        "0.061815, 0.070237, 0.086800, 0.13763, 0.31012, 0.79425, 2.0893");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031130, 0.036832, 0.049712, 0.078710, 0.15061, 0.35029, 0.90702", \
                        "0.031130, 0.036817, 0.049720, 0.078655, 0.15062, 0.35028, 0.90694", \
                        "0.031161, 0.036818, 0.049721, 0.078734, 0.15062, 0.35041, 0.90697", \
                        "0.031136, 0.036804, 0.049727, 0.078743, 0.15058, 0.35040, 0.90690", \
                        "0.031131, 0.036835, 0.049690, 0.078732, 0.15063, 0.35022, 0.90697", \
                        "0.031346, 0.037053, 0.050002, 0.079013, 0.15069, 0.35044, 0.90688", \
                        "0.031271, 0.036974, 0.049918, 0.078969, 0.15101, 0.35104, 0.90762");
                }
            }
        }
    }
}
