/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.016395;
        leakage_power () {
            value : 0.016798;
            when : "!A";
        }
        leakage_power () {
            value : 0.015992;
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
            capacitance : 0.0044145;
            rise_capacitance : 0.0044138;
            fall_capacitance : 0.0044152;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15074;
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
                    values ("0.082890, 0.091632, 0.11526, 0.17731, 0.34737, 0.83632, 2.2580", \
                        "0.089417, 0.098175, 0.12175, 0.18381, 0.35390, 0.84286, 2.2646", \
                        "0.10477, 0.11348, 0.13689, 0.19882, 0.36903, 0.85814, 2.2799", \
                        "0.14098, 0.14953, 0.17265, 0.23434, 0.40473, 0.89423, 2.3163", \
                        "0.21956, 0.22833, 0.25154, 0.31290, 0.48327, 0.97318, 2.3955", \
                        "0.37180, 0.38167, 0.40640, 0.46863, 0.63894, 1.1288, 2.5516", \
                        "0.68237, 0.69517, 0.72347, 0.78746, 0.95761, 1.4477, 2.8705");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.53374, 0.54433, 0.56753, 0.61219, 0.69590, 0.87137, 1.3217", \
                        "0.53579, 0.54647, 0.56973, 0.61435, 0.69806, 0.87358, 1.3239", \
                        "0.54694, 0.55755, 0.58071, 0.62534, 0.70904, 0.88454, 1.3349", \
                        "0.58285, 0.59340, 0.61656, 0.66115, 0.74477, 0.92028, 1.3707", \
                        "0.67608, 0.68664, 0.70974, 0.75429, 0.83788, 1.0133, 1.4637", \
                        "0.89694, 0.90748, 0.93057, 0.97514, 1.0587, 1.2340, 1.6843", \
                        "1.3467, 1.3573, 1.3804, 1.4250, 1.5086, 1.6840, 2.1340");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030574, 0.040381, 0.068037, 0.14591, 0.37487, 1.0472, 3.0074", \
                        "0.030662, 0.040370, 0.068046, 0.14584, 0.37485, 1.0472, 3.0074", \
                        "0.030688, 0.040396, 0.068051, 0.14593, 0.37497, 1.0471, 3.0074", \
                        "0.030711, 0.040360, 0.067956, 0.14571, 0.37480, 1.0472, 3.0072", \
                        "0.032869, 0.042117, 0.068722, 0.14577, 0.37493, 1.0471, 3.0073", \
                        "0.040615, 0.048948, 0.073816, 0.14815, 0.37536, 1.0473, 3.0075", \
                        "0.057932, 0.064464, 0.085032, 0.15276, 0.37665, 1.0479, 3.0074");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052986, 0.058161, 0.070591, 0.098283, 0.16449, 0.34735, 0.91310", \
                        "0.052969, 0.058141, 0.070444, 0.098229, 0.16445, 0.34732, 0.91306", \
                        "0.052969, 0.058158, 0.070521, 0.098213, 0.16450, 0.34736, 0.91312", \
                        "0.053100, 0.058109, 0.070575, 0.098300, 0.16456, 0.34736, 0.91307", \
                        "0.053104, 0.058159, 0.070424, 0.098285, 0.16454, 0.34733, 0.91308", \
                        "0.053003, 0.058157, 0.070530, 0.098280, 0.16456, 0.34730, 0.91299", \
                        "0.052866, 0.058063, 0.070428, 0.098286, 0.16458, 0.34734, 0.91301");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024780, 0.026115, 0.029907, 0.040609, 0.071040, 0.15906, 0.41502", \
                        "0.024737, 0.026073, 0.029860, 0.040559, 0.071002, 0.15902, 0.41498", \
                        "0.024718, 0.026046, 0.029802, 0.040477, 0.070939, 0.15898, 0.41496", \
                        "0.024826, 0.026124, 0.029834, 0.040485, 0.070996, 0.15912, 0.41512", \
                        "0.026281, 0.027552, 0.031231, 0.041839, 0.072344, 0.16056, 0.41663", \
                        "0.030309, 0.031535, 0.035153, 0.045686, 0.076146, 0.16441, 0.42058", \
                        "0.039937, 0.041102, 0.044615, 0.055039, 0.085427, 0.17366, 0.42992");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036318, 0.035184, 0.031811, 0.021819, -0.0079027, -0.095561, -0.35144", \
                        "0.035775, 0.034619, 0.031249, 0.021263, -0.0084592, -0.096117, -0.35200", \
                        "0.035072, 0.033920, 0.030544, 0.020552, -0.0091851, -0.096843, -0.35272", \
                        "0.034441, 0.033296, 0.029926, 0.019923, -0.0098276, -0.097472, -0.35335", \
                        "0.033987, 0.032835, 0.029462, 0.019473, -0.010291, -0.097952, -0.35382", \
                        "0.033942, 0.032790, 0.029419, 0.019415, -0.010354, -0.098013, -0.35388", \
                        "0.035110, 0.033946, 0.030569, 0.020558, -0.0092062, -0.096865, -0.35273");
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
                    values ("0.082890, 0.091632, 0.11526, 0.17731, 0.34737, 0.83632, 2.2580", \
                        "0.089417, 0.098175, 0.12175, 0.18381, 0.35390, 0.84286, 2.2646", \
                        "0.10477, 0.11348, 0.13689, 0.19882, 0.36903, 0.85814, 2.2799", \
                        "0.14098, 0.14953, 0.17265, 0.23434, 0.40473, 0.89423, 2.3163", \
                        "0.21956, 0.22833, 0.25154, 0.31290, 0.48327, 0.97318, 2.3955", \
                        "0.37180, 0.38167, 0.40640, 0.46863, 0.63894, 1.1288, 2.5516", \
                        "0.68237, 0.69517, 0.72347, 0.78746, 0.95761, 1.4477, 2.8705");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.53374, 0.54433, 0.56753, 0.61219, 0.69590, 0.87137, 1.3217", \
                        "0.53579, 0.54647, 0.56973, 0.61435, 0.69806, 0.87358, 1.3239", \
                        "0.54694, 0.55755, 0.58071, 0.62534, 0.70904, 0.88454, 1.3349", \
                        "0.58285, 0.59340, 0.61656, 0.66115, 0.74477, 0.92028, 1.3707", \
                        "0.67608, 0.68664, 0.70974, 0.75429, 0.83788, 1.0133, 1.4637", \
                        "0.89694, 0.90748, 0.93057, 0.97514, 1.0587, 1.2340, 1.6843", \
                        "1.3467, 1.3573, 1.3804, 1.4250, 1.5086, 1.6840, 2.1340");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030574, 0.040381, 0.068037, 0.14591, 0.37487, 1.0472, 3.0074", \
                        "0.030662, 0.040370, 0.068046, 0.14584, 0.37485, 1.0472, 3.0074", \
                        "0.030688, 0.040396, 0.068051, 0.14593, 0.37497, 1.0471, 3.0074", \
                        "0.030711, 0.040360, 0.067956, 0.14571, 0.37480, 1.0472, 3.0072", \
                        "0.032869, 0.042117, 0.068722, 0.14577, 0.37493, 1.0471, 3.0073", \
                        "0.040615, 0.048948, 0.073816, 0.14815, 0.37536, 1.0473, 3.0075", \
                        "0.057932, 0.064464, 0.085032, 0.15276, 0.37665, 1.0479, 3.0074");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052986, 0.058161, 0.070591, 0.098283, 0.16449, 0.34735, 0.91310", \
                        "0.052969, 0.058141, 0.070444, 0.098229, 0.16445, 0.34732, 0.91306", \
                        "0.052969, 0.058158, 0.070521, 0.098213, 0.16450, 0.34736, 0.91312", \
                        "0.053100, 0.058109, 0.070575, 0.098300, 0.16456, 0.34736, 0.91307", \
                        "0.053104, 0.058159, 0.070424, 0.098285, 0.16454, 0.34733, 0.91308", \
                        "0.053003, 0.058157, 0.070530, 0.098280, 0.16456, 0.34730, 0.91299", \
                        "0.052866, 0.058063, 0.070428, 0.098286, 0.16458, 0.34734, 0.91301");
                }
            }
        }
    }
}
