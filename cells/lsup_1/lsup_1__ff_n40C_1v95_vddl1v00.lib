/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v00") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v00";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.029887;
        leakage_power () {
            value : 0.034262;
            when : "!A";
        }
        leakage_power () {
            value : 0.025512;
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
            capacitance : 0.0044522;
            rise_capacitance : 0.0044531;
            fall_capacitance : 0.0044514;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12541;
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
                    values ("0.16956, 0.18366, 0.21126, 0.26183, 0.38933, 0.72914, 1.6354", \
                        "0.17779, 0.19181, 0.21943, 0.26998, 0.39745, 0.73732, 1.6436", \
                        "0.19697, 0.21106, 0.23847, 0.28897, 0.41650, 0.75630, 1.6627", \
                        "0.24209, 0.25622, 0.28355, 0.33396, 0.46143, 0.80131, 1.7076", \
                        "0.35172, 0.36567, 0.39285, 0.44312, 0.57044, 0.91032, 1.8168", \
                        "0.62110, 0.63461, 0.66153, 0.71147, 0.83839, 1.1781, 2.0847", \
                        "1.2592, 1.2724, 1.2984, 1.3477, 1.4736, 1.8125, 2.7188");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.5519, 1.5578, 1.5703, 1.5949, 1.6446, 1.7576, 2.0504", \
                        "1.5554, 1.5612, 1.5739, 1.5984, 1.6481, 1.7611, 2.0540", \
                        "1.5674, 1.5733, 1.5859, 1.6106, 1.6602, 1.7732, 2.0660", \
                        "1.6051, 1.6111, 1.6236, 1.6478, 1.6978, 1.8109, 2.1036", \
                        "1.7089, 1.7147, 1.7271, 1.7517, 1.8009, 1.9137, 2.2062", \
                        "1.9626, 1.9686, 1.9811, 2.0056, 2.0551, 2.1678, 2.4600", \
                        "2.5618, 2.5677, 2.5802, 2.6048, 2.6545, 2.7677, 3.0595");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063589, 0.071325, 0.086381, 0.13713, 0.31366, 0.80442, 2.1156", \
                        "0.063497, 0.071299, 0.086248, 0.13708, 0.31352, 0.80443, 2.1156", \
                        "0.063350, 0.071115, 0.086080, 0.13704, 0.31382, 0.80444, 2.1158", \
                        "0.063150, 0.070923, 0.085902, 0.13700, 0.31364, 0.80427, 2.1155", \
                        "0.062228, 0.069932, 0.085377, 0.13683, 0.31374, 0.80439, 2.1159", \
                        "0.060687, 0.068823, 0.084643, 0.13677, 0.31401, 0.80454, 2.1156", \
                        "0.062834, 0.070014, 0.084726, 0.13691, 0.31353, 0.80472, 2.1160");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025439, 0.029314, 0.038172, 0.058498, 0.10951, 0.25018, 0.64205", \
                        "0.025452, 0.029336, 0.038173, 0.058491, 0.10951, 0.25019, 0.64228", \
                        "0.025465, 0.029350, 0.038196, 0.058508, 0.10948, 0.25018, 0.64227", \
                        "0.025478, 0.029364, 0.038195, 0.058517, 0.10953, 0.25011, 0.64228", \
                        "0.025493, 0.029377, 0.038219, 0.058502, 0.10953, 0.25019, 0.64216", \
                        "0.025506, 0.029384, 0.038230, 0.058525, 0.10953, 0.25019, 0.64228", \
                        "0.025515, 0.029405, 0.038222, 0.058523, 0.10950, 0.25019, 0.64221");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042058, 0.043481, 0.047556, 0.058833, 0.089219, 0.17019, 0.38591", \
                        "0.041954, 0.043377, 0.047454, 0.058732, 0.089116, 0.17009, 0.38581", \
                        "0.041960, 0.043379, 0.047450, 0.058724, 0.089101, 0.17008, 0.38582", \
                        "0.042508, 0.043940, 0.048018, 0.059271, 0.089653, 0.17062, 0.38637", \
                        "0.045231, 0.046667, 0.050749, 0.062001, 0.092314, 0.17331, 0.38908", \
                        "0.055445, 0.056886, 0.060950, 0.072128, 0.10236, 0.18331, 0.39916", \
                        "0.083122, 0.084537, 0.088534, 0.099568, 0.12956, 0.21026, 0.42605");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10220, 0.10065, 0.096512, 0.085402, 0.055416, -0.025206, -0.24069", \
                        "0.10149, 0.099942, 0.095817, 0.084709, 0.054722, -0.025902, -0.24138", \
                        "0.10039, 0.098837, 0.094710, 0.083607, 0.053615, -0.027001, -0.24248", \
                        "0.099054, 0.097502, 0.093364, 0.082236, 0.052246, -0.028373, -0.24384", \
                        "0.097854, 0.096294, 0.092154, 0.081039, 0.051027, -0.029588, -0.24511", \
                        "0.096854, 0.095299, 0.091161, 0.080034, 0.050036, -0.030553, -0.24611", \
                        "0.096020, 0.094462, 0.090324, 0.079199, 0.049217, -0.031344, -0.24690");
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
                    values ("0.16956, 0.18366, 0.21126, 0.26183, 0.38933, 0.72914, 1.6354", \
                        "0.17779, 0.19181, 0.21943, 0.26998, 0.39745, 0.73732, 1.6436", \
                        "0.19697, 0.21106, 0.23847, 0.28897, 0.41650, 0.75630, 1.6627", \
                        "0.24209, 0.25622, 0.28355, 0.33396, 0.46143, 0.80131, 1.7076", \
                        "0.35172, 0.36567, 0.39285, 0.44312, 0.57044, 0.91032, 1.8168", \
                        "0.62110, 0.63461, 0.66153, 0.71147, 0.83839, 1.1781, 2.0847", \
                        "1.2592, 1.2724, 1.2984, 1.3477, 1.4736, 1.8125, 2.7188");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.5519, 1.5578, 1.5703, 1.5949, 1.6446, 1.7576, 2.0504", \
                        "1.5554, 1.5612, 1.5739, 1.5984, 1.6481, 1.7611, 2.0540", \
                        "1.5674, 1.5733, 1.5859, 1.6106, 1.6602, 1.7732, 2.0660", \
                        "1.6051, 1.6111, 1.6236, 1.6478, 1.6978, 1.8109, 2.1036", \
                        "1.7089, 1.7147, 1.7271, 1.7517, 1.8009, 1.9137, 2.2062", \
                        "1.9626, 1.9686, 1.9811, 2.0056, 2.0551, 2.1678, 2.4600", \
                        "2.5618, 2.5677, 2.5802, 2.6048, 2.6545, 2.7677, 3.0595");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063589, 0.071325, 0.086381, 0.13713, 0.31366, 0.80442, 2.1156", \
                        "0.063497, 0.071299, 0.086248, 0.13708, 0.31352, 0.80443, 2.1156", \
                        "0.063350, 0.071115, 0.086080, 0.13704, 0.31382, 0.80444, 2.1158", \
                        "0.063150, 0.070923, 0.085902, 0.13700, 0.31364, 0.80427, 2.1155", \
                        "0.062228, 0.069932, 0.085377, 0.13683, 0.31374, 0.80439, 2.1159", \
                        "0.060687, 0.068823, 0.084643, 0.13677, 0.31401, 0.80454, 2.1156", \
                        "0.062834, 0.070014, 0.084726, 0.13691, 0.31353, 0.80472, 2.1160");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025439, 0.029314, 0.038172, 0.058498, 0.10951, 0.25018, 0.64205", \
                        "0.025452, 0.029336, 0.038173, 0.058491, 0.10951, 0.25019, 0.64228", \
                        "0.025465, 0.029350, 0.038196, 0.058508, 0.10948, 0.25018, 0.64227", \
                        "0.025478, 0.029364, 0.038195, 0.058517, 0.10953, 0.25011, 0.64228", \
                        "0.025493, 0.029377, 0.038219, 0.058502, 0.10953, 0.25019, 0.64216", \
                        "0.025506, 0.029384, 0.038230, 0.058525, 0.10953, 0.25019, 0.64228", \
                        "0.025515, 0.029405, 0.038222, 0.058523, 0.10950, 0.25019, 0.64221");
                }
            }
        }
    }
}
