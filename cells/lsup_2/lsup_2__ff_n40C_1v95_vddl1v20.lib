/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v20") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.038514;
        leakage_power () {
            value : 0.047260;
            when : "!A";
        }
        leakage_power () {
            value : 0.029768;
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
            capacitance : 0.0045326;
            rise_capacitance : 0.0045284;
            fall_capacitance : 0.0045367;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.27943;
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
                    values ("0.069108, 0.074855, 0.088482, 0.12121, 0.21033, 0.46644, 1.2098", \
                        "0.075988, 0.081734, 0.095361, 0.12808, 0.21717, 0.47332, 1.2167", \
                        "0.092456, 0.098197, 0.11180, 0.14445, 0.23349, 0.48967, 1.2329", \
                        "0.13276, 0.13845, 0.15193, 0.18435, 0.27320, 0.52941, 1.2729", \
                        "0.22828, 0.23453, 0.24854, 0.28061, 0.36895, 0.62510, 1.3689", \
                        "0.43084, 0.43905, 0.45709, 0.49172, 0.57894, 0.83432, 1.5781", \
                        "0.86804, 0.87785, 0.89988, 0.93962, 1.0260, 1.2799, 2.0229");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.40410, 0.40889, 0.41994, 0.44214, 0.48446, 0.57381, 0.80373", \
                        "0.40935, 0.41413, 0.42516, 0.44740, 0.48967, 0.57900, 0.80896", \
                        "0.42485, 0.42964, 0.44065, 0.46286, 0.50515, 0.59449, 0.82440", \
                        "0.46619, 0.47098, 0.48197, 0.50417, 0.54649, 0.63581, 0.86574", \
                        "0.56732, 0.57208, 0.58307, 0.60525, 0.64744, 0.73678, 0.96665", \
                        "0.80627, 0.81105, 0.82207, 0.84421, 0.88650, 0.97572, 1.2055", \
                        "1.3613, 1.3661, 1.3771, 1.3992, 1.4415, 1.5308, 1.7605");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023149, 0.027819, 0.040537, 0.079503, 0.20266, 0.56798, 1.6333", \
                        "0.023146, 0.027826, 0.040561, 0.079486, 0.20263, 0.56803, 1.6335", \
                        "0.023146, 0.027769, 0.040501, 0.079481, 0.20272, 0.56815, 1.6333", \
                        "0.023051, 0.027757, 0.040441, 0.079348, 0.20269, 0.56799, 1.6332", \
                        "0.027564, 0.031807, 0.042948, 0.079933, 0.20261, 0.56834, 1.6333", \
                        "0.039147, 0.044296, 0.055329, 0.085631, 0.20293, 0.56842, 1.6336", \
                        "0.052761, 0.058642, 0.070735, 0.095849, 0.20415, 0.56850, 1.6339");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024360, 0.027338, 0.034417, 0.049409, 0.083385, 0.17654, 0.46491", \
                        "0.024354, 0.027338, 0.034417, 0.049417, 0.083400, 0.17655, 0.46493", \
                        "0.024351, 0.027349, 0.034415, 0.049416, 0.083400, 0.17656, 0.46492", \
                        "0.024353, 0.027351, 0.034415, 0.049435, 0.083398, 0.17654, 0.46492", \
                        "0.024357, 0.027336, 0.034419, 0.049436, 0.083400, 0.17654, 0.46492", \
                        "0.024358, 0.027343, 0.034419, 0.049437, 0.083402, 0.17654, 0.46492", \
                        "0.024368, 0.027318, 0.034444, 0.049440, 0.083423, 0.17656, 0.46488");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.039695, 0.041460, 0.046785, 0.062565, 0.10811, 0.23922, 0.61963", \
                        "0.039651, 0.041419, 0.046741, 0.062518, 0.10806, 0.23917, 0.61959", \
                        "0.039791, 0.041556, 0.046880, 0.062631, 0.10813, 0.23927, 0.61970", \
                        "0.041146, 0.042899, 0.048181, 0.063834, 0.10923, 0.24041, 0.62096", \
                        "0.047304, 0.048988, 0.054130, 0.069536, 0.11472, 0.24589, 0.62659", \
                        "0.062222, 0.063754, 0.068608, 0.083654, 0.12843, 0.25930, 0.64006", \
                        "0.092700, 0.094053, 0.098593, 0.11322, 0.15741, 0.28765, 0.66818");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058197, 0.056266, 0.050965, 0.035942, -0.0082425, -0.13839, -0.51844", \
                        "0.057696, 0.055754, 0.050448, 0.035417, -0.0087732, -0.13891, -0.51895", \
                        "0.057049, 0.055091, 0.049794, 0.034760, -0.0094441, -0.13961, -0.51967", \
                        "0.056473, 0.054524, 0.049222, 0.034169, -0.010062, -0.14021, -0.52023", \
                        "0.056043, 0.054085, 0.048778, 0.033739, -0.010500, -0.14066, -0.52068", \
                        "0.055726, 0.053785, 0.048470, 0.033429, -0.010820, -0.14097, -0.52101", \
                        "0.059222, 0.057287, 0.051964, 0.036895, -0.0073353, -0.13749, -0.51749");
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
                    values ("0.069108, 0.074855, 0.088482, 0.12121, 0.21033, 0.46644, 1.2098", \
                        "0.075988, 0.081734, 0.095361, 0.12808, 0.21717, 0.47332, 1.2167", \
                        "0.092456, 0.098197, 0.11180, 0.14445, 0.23349, 0.48967, 1.2329", \
                        "0.13276, 0.13845, 0.15193, 0.18435, 0.27320, 0.52941, 1.2729", \
                        "0.22828, 0.23453, 0.24854, 0.28061, 0.36895, 0.62510, 1.3689", \
                        "0.43084, 0.43905, 0.45709, 0.49172, 0.57894, 0.83432, 1.5781", \
                        "0.86804, 0.87785, 0.89988, 0.93962, 1.0260, 1.2799, 2.0229");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.40410, 0.40889, 0.41994, 0.44214, 0.48446, 0.57381, 0.80373", \
                        "0.40935, 0.41413, 0.42516, 0.44740, 0.48967, 0.57900, 0.80896", \
                        "0.42485, 0.42964, 0.44065, 0.46286, 0.50515, 0.59449, 0.82440", \
                        "0.46619, 0.47098, 0.48197, 0.50417, 0.54649, 0.63581, 0.86574", \
                        "0.56732, 0.57208, 0.58307, 0.60525, 0.64744, 0.73678, 0.96665", \
                        "0.80627, 0.81105, 0.82207, 0.84421, 0.88650, 0.97572, 1.2055", \
                        "1.3613, 1.3661, 1.3771, 1.3992, 1.4415, 1.5308, 1.7605");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023149, 0.027819, 0.040537, 0.079503, 0.20266, 0.56798, 1.6333", \
                        "0.023146, 0.027826, 0.040561, 0.079486, 0.20263, 0.56803, 1.6335", \
                        "0.023146, 0.027769, 0.040501, 0.079481, 0.20272, 0.56815, 1.6333", \
                        "0.023051, 0.027757, 0.040441, 0.079348, 0.20269, 0.56799, 1.6332", \
                        "0.027564, 0.031807, 0.042948, 0.079933, 0.20261, 0.56834, 1.6333", \
                        "0.039147, 0.044296, 0.055329, 0.085631, 0.20293, 0.56842, 1.6336", \
                        "0.052761, 0.058642, 0.070735, 0.095849, 0.20415, 0.56850, 1.6339");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024360, 0.027338, 0.034417, 0.049409, 0.083385, 0.17654, 0.46491", \
                        "0.024354, 0.027338, 0.034417, 0.049417, 0.083400, 0.17655, 0.46493", \
                        "0.024351, 0.027349, 0.034415, 0.049416, 0.083400, 0.17656, 0.46492", \
                        "0.024353, 0.027351, 0.034415, 0.049435, 0.083398, 0.17654, 0.46492", \
                        "0.024357, 0.027336, 0.034419, 0.049436, 0.083400, 0.17654, 0.46492", \
                        "0.024358, 0.027343, 0.034419, 0.049437, 0.083402, 0.17654, 0.46492", \
                        "0.024368, 0.027318, 0.034444, 0.049440, 0.083423, 0.17656, 0.46488");
                }
            }
        }
    }
}
