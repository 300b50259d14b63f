/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 1.7373;
        leakage_power () {
            value : 1.2901;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.29323;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.9890;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 3.3768;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0021383;
            rise_capacitance : 0.0021389;
            fall_capacitance : 0.0021377;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020381;
            rise_capacitance : 0.0020377;
            fall_capacitance : 0.0020384;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.077000;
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
                    values ("0.074566, 0.085984, 0.11536, 0.19151, 0.39247, 0.92775, 2.3567", \
                        "0.077884, 0.089242, 0.11853, 0.19475, 0.39579, 0.93114, 2.3601", \
                        "0.085136, 0.096423, 0.12565, 0.20196, 0.40331, 0.93879, 2.3677", \
                        "0.094691, 0.10595, 0.13521, 0.21161, 0.41315, 0.94893, 2.3780", \
                        "0.10398, 0.11548, 0.14481, 0.22124, 0.42308, 0.95906, 2.3884", \
                        "0.10694, 0.11945, 0.14970, 0.22649, 0.42852, 0.96479, 2.3944", \
                        "0.088793, 0.10286, 0.13622, 0.21480, 0.41818, 0.95521, 2.3849");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063762, 0.068478, 0.079798, 0.10719, 0.17737, 0.36336, 0.85965", \
                        "0.067005, 0.071722, 0.083055, 0.11046, 0.18065, 0.36666, 0.86291", \
                        "0.076144, 0.080872, 0.092239, 0.11968, 0.18985, 0.37591, 0.87217", \
                        "0.094622, 0.099592, 0.11135, 0.13901, 0.20920, 0.39524, 0.89144", \
                        "0.12271, 0.12813, 0.14076, 0.16961, 0.24066, 0.42661, 0.92273", \
                        "0.16992, 0.17625, 0.19065, 0.22187, 0.29391, 0.48060, 0.97675", \
                        "0.25132, 0.25925, 0.27730, 0.31506, 0.39428, 0.58433, 1.0812");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043338, 0.058189, 0.098319, 0.20544, 0.49167, 1.2562, 3.2977", \
                        "0.043337, 0.058246, 0.098192, 0.20561, 0.49168, 1.2563, 3.2976", \
                        "0.043437, 0.058278, 0.098293, 0.20557, 0.49179, 1.2563, 3.2978", \
                        "0.044403, 0.058953, 0.098561, 0.20550, 0.49183, 1.2563, 3.2977", \
                        "0.046932, 0.060699, 0.099374, 0.20585, 0.49197, 1.2563, 3.2979", \
                        "0.055142, 0.067626, 0.10373, 0.20757, 0.49254, 1.2564, 3.2979", \
                        "0.070947, 0.083381, 0.11696, 0.21543, 0.49704, 1.2578, 3.2979");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023277, 0.028047, 0.040579, 0.074475, 0.16786, 0.42025, 1.0936", \
                        "0.023321, 0.028059, 0.040598, 0.074477, 0.16786, 0.42027, 1.0941", \
                        "0.023422, 0.028184, 0.040669, 0.074508, 0.16787, 0.42024, 1.0941", \
                        "0.025830, 0.030453, 0.042449, 0.075287, 0.16795, 0.42019, 1.0939", \
                        "0.030312, 0.034904, 0.046621, 0.078610, 0.16964, 0.42047, 1.0939", \
                        "0.038752, 0.043618, 0.055217, 0.085269, 0.17258, 0.42205, 1.0940", \
                        "0.055331, 0.061162, 0.074287, 0.10466, 0.18731, 0.42790, 1.0963");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011480, 0.013184, 0.017588, 0.029129, 0.059374, 0.14015, 0.35552", \
                        "0.011242, 0.012943, 0.017356, 0.028819, 0.059132, 0.13996, 0.35537", \
                        "0.011094, 0.012754, 0.017161, 0.028662, 0.059041, 0.13981, 0.35521", \
                        "0.011552, 0.013214, 0.017590, 0.029091, 0.059510, 0.14035, 0.35576", \
                        "0.013907, 0.015551, 0.019909, 0.031406, 0.061855, 0.14275, 0.35821", \
                        "0.021076, 0.022679, 0.026963, 0.038405, 0.068827, 0.14978, 0.36534", \
                        "0.039853, 0.041315, 0.045382, 0.056558, 0.086758, 0.16761, 0.38331");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016038, 0.014471, 0.010271, -0.0010039, -0.031204, -0.11191, -0.32749", \
                        "0.015828, 0.014264, 0.010068, -0.0012078, -0.031403, -0.11210, -0.32766", \
                        "0.015812, 0.014258, 0.010074, -0.0011823, -0.031365, -0.11206, -0.32761", \
                        "0.016570, 0.015005, 0.010819, -0.00042946, -0.030599, -0.11127, -0.32678", \
                        "0.019199, 0.017610, 0.013384, 0.0021158, -0.028033, -0.10870, -0.32422", \
                        "0.026537, 0.024887, 0.020568, 0.0092064, -0.021012, -0.10170, -0.31718", \
                        "0.045320, 0.043553, 0.039015, 0.027369, -0.0030738, -0.083869, -0.29945");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074566, 0.085984, 0.11536, 0.19151, 0.39247, 0.92775, 2.3567", \
                        "0.077884, 0.089242, 0.11853, 0.19475, 0.39579, 0.93114, 2.3601", \
                        "0.085136, 0.096423, 0.12565, 0.20196, 0.40331, 0.93879, 2.3677", \
                        "0.094691, 0.10595, 0.13521, 0.21161, 0.41315, 0.94893, 2.3780", \
                        "0.10398, 0.11548, 0.14481, 0.22124, 0.42308, 0.95906, 2.3884", \
                        "0.10694, 0.11945, 0.14970, 0.22649, 0.42852, 0.96479, 2.3944", \
                        "0.088793, 0.10286, 0.13622, 0.21480, 0.41818, 0.95521, 2.3849");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063762, 0.068478, 0.079798, 0.10719, 0.17737, 0.36336, 0.85965", \
                        "0.067005, 0.071722, 0.083055, 0.11046, 0.18065, 0.36666, 0.86291", \
                        "0.076144, 0.080872, 0.092239, 0.11968, 0.18985, 0.37591, 0.87217", \
                        "0.094622, 0.099592, 0.11135, 0.13901, 0.20920, 0.39524, 0.89144", \
                        "0.12271, 0.12813, 0.14076, 0.16961, 0.24066, 0.42661, 0.92273", \
                        "0.16992, 0.17625, 0.19065, 0.22187, 0.29391, 0.48060, 0.97675", \
                        "0.25132, 0.25925, 0.27730, 0.31506, 0.39428, 0.58433, 1.0812");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043338, 0.058189, 0.098319, 0.20544, 0.49167, 1.2562, 3.2977", \
                        "0.043337, 0.058246, 0.098192, 0.20561, 0.49168, 1.2563, 3.2976", \
                        "0.043437, 0.058278, 0.098293, 0.20557, 0.49179, 1.2563, 3.2978", \
                        "0.044403, 0.058953, 0.098561, 0.20550, 0.49183, 1.2563, 3.2977", \
                        "0.046932, 0.060699, 0.099374, 0.20585, 0.49197, 1.2563, 3.2979", \
                        "0.055142, 0.067626, 0.10373, 0.20757, 0.49254, 1.2564, 3.2979", \
                        "0.070947, 0.083381, 0.11696, 0.21543, 0.49704, 1.2578, 3.2979");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023277, 0.028047, 0.040579, 0.074475, 0.16786, 0.42025, 1.0936", \
                        "0.023321, 0.028059, 0.040598, 0.074477, 0.16786, 0.42027, 1.0941", \
                        "0.023422, 0.028184, 0.040669, 0.074508, 0.16787, 0.42024, 1.0941", \
                        "0.025830, 0.030453, 0.042449, 0.075287, 0.16795, 0.42019, 1.0939", \
                        "0.030312, 0.034904, 0.046621, 0.078610, 0.16964, 0.42047, 1.0939", \
                        "0.038752, 0.043618, 0.055217, 0.085269, 0.17258, 0.42205, 1.0940", \
                        "0.055331, 0.061162, 0.074287, 0.10466, 0.18731, 0.42790, 1.0963");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035497, 0.046848, 0.076075, 0.15208, 0.35296, 0.88825, 2.3171", \
                        "0.037924, 0.049028, 0.078289, 0.15464, 0.35591, 0.89142, 2.3204", \
                        "0.046819, 0.057306, 0.085694, 0.16169, 0.36317, 0.89889, 2.3281", \
                        "0.062667, 0.076335, 0.10685, 0.18093, 0.38125, 0.91672, 2.3459", \
                        "0.089730, 0.10687, 0.14665, 0.23116, 0.42738, 0.95997, 2.3879", \
                        "0.14139, 0.16319, 0.21281, 0.32169, 0.54422, 1.0674, 2.4885", \
                        "0.24285, 0.27169, 0.33629, 0.47332, 0.76078, 1.3357, 2.7353");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016632, 0.020520, 0.030597, 0.056884, 0.12661, 0.31242, 0.80861", \
                        "0.020232, 0.024123, 0.034237, 0.060632, 0.13042, 0.31630, 0.81244", \
                        "0.025159, 0.030806, 0.042825, 0.069221, 0.13901, 0.32490, 0.82103", \
                        "0.028354, 0.036669, 0.054449, 0.088936, 0.15917, 0.34484, 0.84083", \
                        "0.025396, 0.037518, 0.063457, 0.11394, 0.20554, 0.39152, 0.88678", \
                        "0.0040055, 0.021652, 0.059270, 0.13290, 0.26637, 0.50133, 0.99457", \
                        "-0.064138, -0.039569, 0.014180, 0.12062, 0.31539, 0.65716, 1.2501");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042540, 0.057717, 0.098195, 0.20549, 0.49171, 1.2562, 3.2977", \
                        "0.042285, 0.057598, 0.098140, 0.20559, 0.49171, 1.2563, 3.2978", \
                        "0.045927, 0.059351, 0.097876, 0.20562, 0.49180, 1.2563, 3.2977", \
                        "0.060291, 0.072791, 0.10611, 0.20599, 0.49186, 1.2563, 3.2978", \
                        "0.077333, 0.095031, 0.13638, 0.22635, 0.49247, 1.2563, 3.2979", \
                        "0.11662, 0.13539, 0.18366, 0.29388, 0.53651, 1.2567, 3.2978", \
                        "0.20110, 0.22293, 0.27657, 0.40510, 0.69311, 1.3429, 3.2977");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011820, 0.016740, 0.029978, 0.065352, 0.15981, 0.41208, 1.0857", \
                        "0.012859, 0.017255, 0.030014, 0.065363, 0.15980, 0.41221, 1.0855", \
                        "0.019422, 0.023727, 0.033892, 0.065814, 0.15983, 0.41188, 1.0857", \
                        "0.031515, 0.037350, 0.050228, 0.077586, 0.16122, 0.41214, 1.0853", \
                        "0.055074, 0.063289, 0.080814, 0.11607, 0.18879, 0.41452, 1.0856", \
                        "0.10166, 0.11358, 0.13872, 0.18719, 0.27965, 0.47253, 1.0877", \
                        "0.19628, 0.21357, 0.25038, 0.32063, 0.44771, 0.68502, 1.2020");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0089707, 0.010654, 0.015048, 0.026471, 0.056794, 0.13757, 0.35295", \
                        "0.0088023, 0.010460, 0.014876, 0.026398, 0.056753, 0.13755, 0.35295", \
                        "0.0089311, 0.010516, 0.014820, 0.026297, 0.056655, 0.13752, 0.35293", \
                        "0.0096851, 0.011176, 0.015262, 0.026462, 0.056697, 0.13750, 0.35292", \
                        "0.011900, 0.013252, 0.017066, 0.027782, 0.057416, 0.13780, 0.35305", \
                        "0.017753, 0.018851, 0.022203, 0.032161, 0.060618, 0.13963, 0.35392", \
                        "0.032325, 0.033058, 0.035595, 0.044198, 0.070725, 0.14692, 0.35814");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0011858, -0.0026774, -0.0068043, -0.018041, -0.048219, -0.12893, -0.34449", \
                        "-0.0013049, -0.0027954, -0.0068752, -0.018041, -0.048208, -0.12887, -0.34455", \
                        "-0.0013602, -0.0028609, -0.0069574, -0.018091, -0.048190, -0.12885, -0.34440", \
                        "-0.00086928, -0.0025109, -0.0067623, -0.018018, -0.048154, -0.12882, -0.34436", \
                        "0.0012350, -0.00061707, -0.0053318, -0.017137, -0.047673, -0.12857, -0.34426", \
                        "0.0071860, 0.0050643, -0.00025324, -0.013281, -0.045267, -0.12722, -0.34356", \
                        "0.021942, 0.019546, 0.013535, -0.0010996, -0.036138, -0.12155, -0.34040");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035497, 0.046848, 0.076075, 0.15208, 0.35296, 0.88825, 2.3171", \
                        "0.037924, 0.049028, 0.078289, 0.15464, 0.35591, 0.89142, 2.3204", \
                        "0.046819, 0.057306, 0.085694, 0.16169, 0.36317, 0.89889, 2.3281", \
                        "0.062667, 0.076335, 0.10685, 0.18093, 0.38125, 0.91672, 2.3459", \
                        "0.089730, 0.10687, 0.14665, 0.23116, 0.42738, 0.95997, 2.3879", \
                        "0.14139, 0.16319, 0.21281, 0.32169, 0.54422, 1.0674, 2.4885", \
                        "0.24285, 0.27169, 0.33629, 0.47332, 0.76078, 1.3357, 2.7353");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016632, 0.020520, 0.030597, 0.056884, 0.12661, 0.31242, 0.80861", \
                        "0.020232, 0.024123, 0.034237, 0.060632, 0.13042, 0.31630, 0.81244", \
                        "0.025159, 0.030806, 0.042825, 0.069221, 0.13901, 0.32490, 0.82103", \
                        "0.028354, 0.036669, 0.054449, 0.088936, 0.15917, 0.34484, 0.84083", \
                        "0.025396, 0.037518, 0.063457, 0.11394, 0.20554, 0.39152, 0.88678", \
                        "0.0040055, 0.021652, 0.059270, 0.13290, 0.26637, 0.50133, 0.99457", \
                        "-0.064138, -0.039569, 0.014180, 0.12062, 0.31539, 0.65716, 1.2501");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042540, 0.057717, 0.098195, 0.20549, 0.49171, 1.2562, 3.2977", \
                        "0.042285, 0.057598, 0.098140, 0.20559, 0.49171, 1.2563, 3.2978", \
                        "0.045927, 0.059351, 0.097876, 0.20562, 0.49180, 1.2563, 3.2977", \
                        "0.060291, 0.072791, 0.10611, 0.20599, 0.49186, 1.2563, 3.2978", \
                        "0.077333, 0.095031, 0.13638, 0.22635, 0.49247, 1.2563, 3.2979", \
                        "0.11662, 0.13539, 0.18366, 0.29388, 0.53651, 1.2567, 3.2978", \
                        "0.20110, 0.22293, 0.27657, 0.40510, 0.69311, 1.3429, 3.2977");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011820, 0.016740, 0.029978, 0.065352, 0.15981, 0.41208, 1.0857", \
                        "0.012859, 0.017255, 0.030014, 0.065363, 0.15980, 0.41221, 1.0855", \
                        "0.019422, 0.023727, 0.033892, 0.065814, 0.15983, 0.41188, 1.0857", \
                        "0.031515, 0.037350, 0.050228, 0.077586, 0.16122, 0.41214, 1.0853", \
                        "0.055074, 0.063289, 0.080814, 0.11607, 0.18879, 0.41452, 1.0856", \
                        "0.10166, 0.11358, 0.13872, 0.18719, 0.27965, 0.47253, 1.0877", \
                        "0.19628, 0.21357, 0.25038, 0.32063, 0.44771, 0.68502, 1.2020");
                }
            }
        }
    }
}
