/* gatelabs standard cells at ss_027C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v20") {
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
    operating_conditions ("ss_027C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.015843;
        leakage_power () {
            value : 0.016265;
            when : "!A";
        }
        leakage_power () {
            value : 0.015421;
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
            capacitance : 0.0042968;
            rise_capacitance : 0.0042943;
            fall_capacitance : 0.0042994;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15073;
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
                    values ("0.12058, 0.13019, 0.15515, 0.21871, 0.38961, 0.87890, 2.3009", \
                        "0.12781, 0.13741, 0.16237, 0.22595, 0.39685, 0.88619, 2.3081", \
                        "0.14480, 0.15441, 0.17933, 0.24282, 0.41374, 0.90315, 2.3250", \
                        "0.18518, 0.19473, 0.21948, 0.28267, 0.45353, 0.94315, 2.3652", \
                        "0.28250, 0.29191, 0.31638, 0.37914, 0.54990, 1.0399, 2.4623", \
                        "0.50622, 0.51642, 0.54155, 0.60403, 0.77441, 1.2645, 2.6873", \
                        "0.98201, 0.99544, 1.0247, 1.0892, 1.2592, 1.7489, 3.1719");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.76607, 0.77664, 0.79983, 0.84446, 0.92825, 1.1039, 1.5542", \
                        "0.76981, 0.78048, 0.80370, 0.84835, 0.93211, 1.1078, 1.5582", \
                        "0.78253, 0.79318, 0.81639, 0.86104, 0.94482, 1.1205, 1.5709", \
                        "0.82041, 0.83110, 0.85425, 0.89884, 0.98254, 1.1582, 1.6086", \
                        "0.92040, 0.93106, 0.95419, 0.99870, 1.0822, 1.2577, 1.7081", \
                        "1.1614, 1.1720, 1.1951, 1.2397, 1.3233, 1.4985, 1.9487", \
                        "1.7257, 1.7363, 1.7594, 1.8040, 1.8877, 2.0631, 2.5131");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036043, 0.045564, 0.072466, 0.14849, 0.37573, 1.0476, 3.0078", \
                        "0.036052, 0.045533, 0.072474, 0.14848, 0.37573, 1.0477, 3.0079", \
                        "0.035994, 0.045538, 0.072435, 0.14854, 0.37580, 1.0475, 3.0079", \
                        "0.035982, 0.045424, 0.072384, 0.14840, 0.37595, 1.0476, 3.0077", \
                        "0.036024, 0.045449, 0.072273, 0.14826, 0.37598, 1.0477, 3.0077", \
                        "0.042833, 0.050802, 0.075147, 0.14881, 0.37584, 1.0478, 3.0079", \
                        "0.061600, 0.068370, 0.087857, 0.15398, 0.37653, 1.0477, 3.0077");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053069, 0.058077, 0.070585, 0.098277, 0.16448, 0.34736, 0.91311", \
                        "0.052896, 0.058174, 0.070481, 0.098307, 0.16450, 0.34731, 0.91311", \
                        "0.053112, 0.058202, 0.070418, 0.098293, 0.16459, 0.34737, 0.91309", \
                        "0.052899, 0.058193, 0.070427, 0.098310, 0.16458, 0.34732, 0.91303", \
                        "0.053089, 0.058212, 0.070455, 0.098348, 0.16458, 0.34738, 0.91308", \
                        "0.053025, 0.058176, 0.070585, 0.098323, 0.16461, 0.34731, 0.91313", \
                        "0.053092, 0.058182, 0.070464, 0.098352, 0.16454, 0.34738, 0.91302");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026557, 0.027840, 0.031548, 0.042239, 0.072742, 0.16084, 0.41683", \
                        "0.026512, 0.027792, 0.031501, 0.042198, 0.072712, 0.16080, 0.41679", \
                        "0.026471, 0.027755, 0.031460, 0.042135, 0.072649, 0.16075, 0.41676", \
                        "0.026562, 0.027837, 0.031522, 0.042150, 0.072658, 0.16081, 0.41683", \
                        "0.027639, 0.028894, 0.032546, 0.043120, 0.073622, 0.16184, 0.41793", \
                        "0.032333, 0.033555, 0.037148, 0.047665, 0.078104, 0.16638, 0.42258", \
                        "0.043652, 0.044803, 0.048291, 0.058691, 0.089046, 0.17727, 0.43356");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036604, 0.035455, 0.032091, 0.022079, -0.0076284, -0.095222, -0.35113", \
                        "0.036269, 0.035132, 0.031771, 0.021747, -0.0079668, -0.095565, -0.35144", \
                        "0.035768, 0.034644, 0.031255, 0.021276, -0.0084668, -0.096078, -0.35193", \
                        "0.035202, 0.034068, 0.030683, 0.020676, -0.0090570, -0.096663, -0.35255", \
                        "0.034733, 0.033583, 0.030221, 0.020208, -0.0095445, -0.097164, -0.35302", \
                        "0.034393, 0.033250, 0.029873, 0.019861, -0.0098906, -0.097523, -0.35339", \
                        "0.034199, 0.033053, 0.029658, 0.019679, -0.010077, -0.097718, -0.35358");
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
                    values ("0.12058, 0.13019, 0.15515, 0.21871, 0.38961, 0.87890, 2.3009", \
                        "0.12781, 0.13741, 0.16237, 0.22595, 0.39685, 0.88619, 2.3081", \
                        "0.14480, 0.15441, 0.17933, 0.24282, 0.41374, 0.90315, 2.3250", \
                        "0.18518, 0.19473, 0.21948, 0.28267, 0.45353, 0.94315, 2.3652", \
                        "0.28250, 0.29191, 0.31638, 0.37914, 0.54990, 1.0399, 2.4623", \
                        "0.50622, 0.51642, 0.54155, 0.60403, 0.77441, 1.2645, 2.6873", \
                        "0.98201, 0.99544, 1.0247, 1.0892, 1.2592, 1.7489, 3.1719");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.76607, 0.77664, 0.79983, 0.84446, 0.92825, 1.1039, 1.5542", \
                        "0.76981, 0.78048, 0.80370, 0.84835, 0.93211, 1.1078, 1.5582", \
                        "0.78253, 0.79318, 0.81639, 0.86104, 0.94482, 1.1205, 1.5709", \
                        "0.82041, 0.83110, 0.85425, 0.89884, 0.98254, 1.1582, 1.6086", \
                        "0.92040, 0.93106, 0.95419, 0.99870, 1.0822, 1.2577, 1.7081", \
                        "1.1614, 1.1720, 1.1951, 1.2397, 1.3233, 1.4985, 1.9487", \
                        "1.7257, 1.7363, 1.7594, 1.8040, 1.8877, 2.0631, 2.5131");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036043, 0.045564, 0.072466, 0.14849, 0.37573, 1.0476, 3.0078", \
                        "0.036052, 0.045533, 0.072474, 0.14848, 0.37573, 1.0477, 3.0079", \
                        "0.035994, 0.045538, 0.072435, 0.14854, 0.37580, 1.0475, 3.0079", \
                        "0.035982, 0.045424, 0.072384, 0.14840, 0.37595, 1.0476, 3.0077", \
                        "0.036024, 0.045449, 0.072273, 0.14826, 0.37598, 1.0477, 3.0077", \
                        "0.042833, 0.050802, 0.075147, 0.14881, 0.37584, 1.0478, 3.0079", \
                        "0.061600, 0.068370, 0.087857, 0.15398, 0.37653, 1.0477, 3.0077");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053069, 0.058077, 0.070585, 0.098277, 0.16448, 0.34736, 0.91311", \
                        "0.052896, 0.058174, 0.070481, 0.098307, 0.16450, 0.34731, 0.91311", \
                        "0.053112, 0.058202, 0.070418, 0.098293, 0.16459, 0.34737, 0.91309", \
                        "0.052899, 0.058193, 0.070427, 0.098310, 0.16458, 0.34732, 0.91303", \
                        "0.053089, 0.058212, 0.070455, 0.098348, 0.16458, 0.34738, 0.91308", \
                        "0.053025, 0.058176, 0.070585, 0.098323, 0.16461, 0.34731, 0.91313", \
                        "0.053092, 0.058182, 0.070464, 0.098352, 0.16454, 0.34738, 0.91302");
                }
            }
        }
    }
}
