/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v80") {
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
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.12330;
        leakage_power () {
            value : 0.12330;
            when : "!A";
        }
        leakage_power () {
            value : 0.12330;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0021940;
            rise_capacitance : 0.0021942;
            fall_capacitance : 0.0021939;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14092;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059112, 0.066059, 0.082958, 0.12543, 0.23714, 0.53456, 1.3285", \
                        "0.063108, 0.070031, 0.086908, 0.12943, 0.24118, 0.53854, 1.3324", \
                        "0.073067, 0.079921, 0.096763, 0.13935, 0.25121, 0.54864, 1.3425", \
                        "0.091999, 0.099050, 0.11612, 0.15875, 0.27069, 0.56822, 1.3623", \
                        "0.11662, 0.12431, 0.14203, 0.18514, 0.29745, 0.59506, 1.3891", \
                        "0.14475, 0.15399, 0.17375, 0.21792, 0.33026, 0.62845, 1.4225", \
                        "0.16881, 0.18078, 0.20562, 0.25433, 0.36837, 0.66713, 1.4618");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063195, 0.069630, 0.084670, 0.12067, 0.21348, 0.46029, 1.1193", \
                        "0.067870, 0.074291, 0.089344, 0.12537, 0.21822, 0.46502, 1.1240", \
                        "0.079431, 0.085844, 0.10091, 0.13704, 0.22995, 0.47684, 1.1359", \
                        "0.10400, 0.11063, 0.12596, 0.16229, 0.25534, 0.50233, 1.1613", \
                        "0.14057, 0.14791, 0.16450, 0.20231, 0.29619, 0.54319, 1.2022", \
                        "0.19349, 0.20226, 0.22101, 0.26089, 0.35559, 0.60374, 1.2626", \
                        "0.27378, 0.28474, 0.30784, 0.35313, 0.45099, 0.69927, 1.3594");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025083, 0.033107, 0.055119, 0.11573, 0.27938, 0.71664, 1.8843", \
                        "0.025105, 0.033125, 0.055123, 0.11583, 0.27947, 0.71673, 1.8844", \
                        "0.025169, 0.033193, 0.055177, 0.11564, 0.27949, 0.71675, 1.8844", \
                        "0.026933, 0.034590, 0.056015, 0.11589, 0.27949, 0.71673, 1.8843", \
                        "0.031212, 0.038364, 0.058494, 0.11719, 0.27998, 0.71647, 1.8845", \
                        "0.039288, 0.046316, 0.064745, 0.11982, 0.28065, 0.71733, 1.8846", \
                        "0.052716, 0.061020, 0.079363, 0.12952, 0.28436, 0.71930, 1.8848");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021523, 0.027866, 0.044529, 0.089789, 0.21397, 0.54875, 1.4425", \
                        "0.021560, 0.027874, 0.044553, 0.089738, 0.21388, 0.54873, 1.4425", \
                        "0.021649, 0.027901, 0.044559, 0.089719, 0.21402, 0.54867, 1.4425", \
                        "0.023318, 0.029379, 0.045441, 0.090063, 0.21400, 0.54857, 1.4425", \
                        "0.027665, 0.033642, 0.049446, 0.093155, 0.21519, 0.54869, 1.4425", \
                        "0.035348, 0.041405, 0.056468, 0.097563, 0.21742, 0.55035, 1.4421", \
                        "0.047303, 0.054579, 0.070557, 0.10930, 0.22276, 0.55207, 1.4443");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0066311, 0.0080876, 0.011852, 0.021620, 0.047411, 0.11625, 0.29995", \
                        "0.0064381, 0.0078887, 0.011651, 0.021425, 0.047223, 0.11606, 0.29976", \
                        "0.0062029, 0.0076337, 0.011383, 0.021176, 0.046998, 0.11585, 0.29956", \
                        "0.0061257, 0.0075308, 0.011257, 0.021056, 0.046916, 0.11579, 0.29951", \
                        "0.0065910, 0.0079649, 0.011644, 0.021420, 0.047316, 0.11621, 0.29995", \
                        "0.0084194, 0.0097465, 0.013349, 0.023048, 0.048916, 0.11783, 0.30160", \
                        "0.013639, 0.014901, 0.018368, 0.027851, 0.053516, 0.12234, 0.30613");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012012, 0.010752, 0.0072654, -0.0022884, -0.028010, -0.096788, -0.28049", \
                        "0.011866, 0.010605, 0.0071219, -0.0024222, -0.028138, -0.096914, -0.28062", \
                        "0.011705, 0.010437, 0.0069605, -0.0025563, -0.028248, -0.097013, -0.28071", \
                        "0.011728, 0.010438, 0.0069550, -0.0025379, -0.028185, -0.096925, -0.28061", \
                        "0.012302, 0.010982, 0.0074635, -0.0020312, -0.027653, -0.096364, -0.28003", \
                        "0.014213, 0.012855, 0.0092787, -0.00026808, -0.025902, -0.094601, -0.27824", \
                        "0.019371, 0.017964, 0.014297, 0.0046576, -0.021027, -0.089759, -0.27343");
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
                    values ("0.059112, 0.066059, 0.082958, 0.12543, 0.23714, 0.53456, 1.3285", \
                        "0.063108, 0.070031, 0.086908, 0.12943, 0.24118, 0.53854, 1.3324", \
                        "0.073067, 0.079921, 0.096763, 0.13935, 0.25121, 0.54864, 1.3425", \
                        "0.091999, 0.099050, 0.11612, 0.15875, 0.27069, 0.56822, 1.3623", \
                        "0.11662, 0.12431, 0.14203, 0.18514, 0.29745, 0.59506, 1.3891", \
                        "0.14475, 0.15399, 0.17375, 0.21792, 0.33026, 0.62845, 1.4225", \
                        "0.16881, 0.18078, 0.20562, 0.25433, 0.36837, 0.66713, 1.4618");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063195, 0.069630, 0.084670, 0.12067, 0.21348, 0.46029, 1.1193", \
                        "0.067870, 0.074291, 0.089344, 0.12537, 0.21822, 0.46502, 1.1240", \
                        "0.079431, 0.085844, 0.10091, 0.13704, 0.22995, 0.47684, 1.1359", \
                        "0.10400, 0.11063, 0.12596, 0.16229, 0.25534, 0.50233, 1.1613", \
                        "0.14057, 0.14791, 0.16450, 0.20231, 0.29619, 0.54319, 1.2022", \
                        "0.19349, 0.20226, 0.22101, 0.26089, 0.35559, 0.60374, 1.2626", \
                        "0.27378, 0.28474, 0.30784, 0.35313, 0.45099, 0.69927, 1.3594");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025083, 0.033107, 0.055119, 0.11573, 0.27938, 0.71664, 1.8843", \
                        "0.025105, 0.033125, 0.055123, 0.11583, 0.27947, 0.71673, 1.8844", \
                        "0.025169, 0.033193, 0.055177, 0.11564, 0.27949, 0.71675, 1.8844", \
                        "0.026933, 0.034590, 0.056015, 0.11589, 0.27949, 0.71673, 1.8843", \
                        "0.031212, 0.038364, 0.058494, 0.11719, 0.27998, 0.71647, 1.8845", \
                        "0.039288, 0.046316, 0.064745, 0.11982, 0.28065, 0.71733, 1.8846", \
                        "0.052716, 0.061020, 0.079363, 0.12952, 0.28436, 0.71930, 1.8848");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021523, 0.027866, 0.044529, 0.089789, 0.21397, 0.54875, 1.4425", \
                        "0.021560, 0.027874, 0.044553, 0.089738, 0.21388, 0.54873, 1.4425", \
                        "0.021649, 0.027901, 0.044559, 0.089719, 0.21402, 0.54867, 1.4425", \
                        "0.023318, 0.029379, 0.045441, 0.090063, 0.21400, 0.54857, 1.4425", \
                        "0.027665, 0.033642, 0.049446, 0.093155, 0.21519, 0.54869, 1.4425", \
                        "0.035348, 0.041405, 0.056468, 0.097563, 0.21742, 0.55035, 1.4421", \
                        "0.047303, 0.054579, 0.070557, 0.10930, 0.22276, 0.55207, 1.4443");
                }
            }
        }
    }
}
