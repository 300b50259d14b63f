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
            capacitance : 0.0047632;
            rise_capacitance : 0.0047635;
            fall_capacitance : 0.0047629;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11635;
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
                    values ("0.067986, 0.076959, 0.098779, 0.15140, 0.28702, 0.64663, 1.6064", \
                        "0.073956, 0.082905, 0.10472, 0.15738, 0.29306, 0.65268, 1.6123", \
                        "0.088196, 0.097078, 0.11877, 0.17151, 0.30732, 0.66709, 1.6267", \
                        "0.12140, 0.13012, 0.15160, 0.20424, 0.34031, 0.70030, 1.6602", \
                        "0.18717, 0.19645, 0.21827, 0.27074, 0.40667, 0.76693, 1.7269", \
                        "0.31403, 0.32498, 0.34827, 0.40074, 0.53630, 0.89646, 1.8566", \
                        "0.56779, 0.58104, 0.60756, 0.66050, 0.79467, 1.1542, 2.1141");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27408, 0.28227, 0.30019, 0.33636, 0.41080, 0.58499, 1.0402", \
                        "0.27643, 0.28464, 0.30254, 0.33875, 0.41318, 0.58744, 1.0426", \
                        "0.28668, 0.29485, 0.31276, 0.34890, 0.42331, 0.59751, 1.0527", \
                        "0.31698, 0.32519, 0.34304, 0.37915, 0.45360, 0.62785, 1.0830", \
                        "0.38743, 0.39561, 0.41348, 0.44957, 0.52396, 0.69824, 1.1535", \
                        "0.50404, 0.51228, 0.53025, 0.56649, 0.64092, 0.81515, 1.2703", \
                        "0.68191, 0.69007, 0.70797, 0.74417, 0.81883, 0.99348, 1.4496");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033462, 0.043782, 0.070525, 0.14278, 0.33913, 0.86674, 2.2769", \
                        "0.033495, 0.043773, 0.070541, 0.14284, 0.33913, 0.86685, 2.2771", \
                        "0.033495, 0.043842, 0.070587, 0.14281, 0.33918, 0.86668, 2.2770", \
                        "0.034186, 0.044238, 0.070740, 0.14269, 0.33918, 0.86681, 2.2768", \
                        "0.039697, 0.048611, 0.073284, 0.14342, 0.33928, 0.86691, 2.2767", \
                        "0.051018, 0.058771, 0.079764, 0.14557, 0.33983, 0.86704, 2.2771", \
                        "0.064347, 0.072051, 0.090406, 0.14947, 0.34041, 0.86756, 2.2771");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035063, 0.040881, 0.054576, 0.086560, 0.16780, 0.39270, 1.0156", \
                        "0.035048, 0.040868, 0.054577, 0.086567, 0.16776, 0.39295, 1.0157", \
                        "0.035047, 0.040907, 0.054572, 0.086531, 0.16779, 0.39288, 1.0154", \
                        "0.035042, 0.040902, 0.054560, 0.086539, 0.16780, 0.39316, 1.0158", \
                        "0.035029, 0.040891, 0.054572, 0.086552, 0.16766, 0.39293, 1.0162", \
                        "0.035268, 0.041147, 0.054910, 0.086914, 0.16778, 0.39284, 1.0157", \
                        "0.035200, 0.041077, 0.054803, 0.086891, 0.16821, 0.39369, 1.0172");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024069, 0.025521, 0.029310, 0.039148, 0.065010, 0.13387, 0.31758", \
                        "0.024025, 0.025468, 0.029257, 0.039102, 0.064970, 0.13383, 0.31754", \
                        "0.024193, 0.025627, 0.029398, 0.039256, 0.065156, 0.13403, 0.31776", \
                        "0.025379, 0.026770, 0.030486, 0.040329, 0.066280, 0.13522, 0.31897", \
                        "0.028944, 0.030278, 0.033909, 0.043664, 0.069609, 0.13860, 0.32239", \
                        "0.037072, 0.038344, 0.041858, 0.051459, 0.077266, 0.14624, 0.33009", \
                        "0.054007, 0.055208, 0.058589, 0.067960, 0.093505, 0.16228, 0.34612");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037948, 0.036612, 0.033094, 0.023655, -0.0019263, -0.070651, -0.25433", \
                        "0.037244, 0.035906, 0.032383, 0.022947, -0.0026311, -0.071351, -0.25504", \
                        "0.036465, 0.035125, 0.031602, 0.022145, -0.0034386, -0.072159, -0.25583", \
                        "0.035834, 0.034491, 0.030963, 0.021506, -0.0040807, -0.072795, -0.25647", \
                        "0.036090, 0.034752, 0.031219, 0.021756, -0.0038345, -0.072548, -0.25621", \
                        "0.037368, 0.036028, 0.032495, 0.023018, -0.0025785, -0.071279, -0.25494", \
                        "0.040312, 0.038957, 0.035417, 0.025945, 0.00035695, -0.068354, -0.25201");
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
                    values ("0.067986, 0.076959, 0.098779, 0.15140, 0.28702, 0.64663, 1.6064", \
                        "0.073956, 0.082905, 0.10472, 0.15738, 0.29306, 0.65268, 1.6123", \
                        "0.088196, 0.097078, 0.11877, 0.17151, 0.30732, 0.66709, 1.6267", \
                        "0.12140, 0.13012, 0.15160, 0.20424, 0.34031, 0.70030, 1.6602", \
                        "0.18717, 0.19645, 0.21827, 0.27074, 0.40667, 0.76693, 1.7269", \
                        "0.31403, 0.32498, 0.34827, 0.40074, 0.53630, 0.89646, 1.8566", \
                        "0.56779, 0.58104, 0.60756, 0.66050, 0.79467, 1.1542, 2.1141");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27408, 0.28227, 0.30019, 0.33636, 0.41080, 0.58499, 1.0402", \
                        "0.27643, 0.28464, 0.30254, 0.33875, 0.41318, 0.58744, 1.0426", \
                        "0.28668, 0.29485, 0.31276, 0.34890, 0.42331, 0.59751, 1.0527", \
                        "0.31698, 0.32519, 0.34304, 0.37915, 0.45360, 0.62785, 1.0830", \
                        "0.38743, 0.39561, 0.41348, 0.44957, 0.52396, 0.69824, 1.1535", \
                        "0.50404, 0.51228, 0.53025, 0.56649, 0.64092, 0.81515, 1.2703", \
                        "0.68191, 0.69007, 0.70797, 0.74417, 0.81883, 0.99348, 1.4496");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033462, 0.043782, 0.070525, 0.14278, 0.33913, 0.86674, 2.2769", \
                        "0.033495, 0.043773, 0.070541, 0.14284, 0.33913, 0.86685, 2.2771", \
                        "0.033495, 0.043842, 0.070587, 0.14281, 0.33918, 0.86668, 2.2770", \
                        "0.034186, 0.044238, 0.070740, 0.14269, 0.33918, 0.86681, 2.2768", \
                        "0.039697, 0.048611, 0.073284, 0.14342, 0.33928, 0.86691, 2.2767", \
                        "0.051018, 0.058771, 0.079764, 0.14557, 0.33983, 0.86704, 2.2771", \
                        "0.064347, 0.072051, 0.090406, 0.14947, 0.34041, 0.86756, 2.2771");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035063, 0.040881, 0.054576, 0.086560, 0.16780, 0.39270, 1.0156", \
                        "0.035048, 0.040868, 0.054577, 0.086567, 0.16776, 0.39295, 1.0157", \
                        "0.035047, 0.040907, 0.054572, 0.086531, 0.16779, 0.39288, 1.0154", \
                        "0.035042, 0.040902, 0.054560, 0.086539, 0.16780, 0.39316, 1.0158", \
                        "0.035029, 0.040891, 0.054572, 0.086552, 0.16766, 0.39293, 1.0162", \
                        "0.035268, 0.041147, 0.054910, 0.086914, 0.16778, 0.39284, 1.0157", \
                        "0.035200, 0.041077, 0.054803, 0.086891, 0.16821, 0.39369, 1.0172");
                }
            }
        }
    }
}
