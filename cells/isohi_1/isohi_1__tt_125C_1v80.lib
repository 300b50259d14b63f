/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__tt_125C_1v80") {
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
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.11391;
        leakage_power () {
            value : 0.13817;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.12023;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.12063;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.076600;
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
            capacitance : 0.0021200;
            rise_capacitance : 0.0021161;
            fall_capacitance : 0.0021240;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020937;
            rise_capacitance : 0.0020937;
            fall_capacitance : 0.0020937;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.11590;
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
                    values ("0.071191, 0.079489, 0.099913, 0.15162, 0.28729, 0.64784, 1.6097", \
                        "0.075382, 0.083677, 0.10410, 0.15581, 0.29147, 0.65194, 1.6139", \
                        "0.085619, 0.093863, 0.11423, 0.16597, 0.30171, 0.66219, 1.6241", \
                        "0.10783, 0.11610, 0.13639, 0.18809, 0.32391, 0.68464, 1.6465", \
                        "0.13889, 0.14760, 0.16836, 0.22028, 0.35626, 0.71701, 1.6791", \
                        "0.17428, 0.18429, 0.20640, 0.25866, 0.39479, 0.75587, 1.7181", \
                        "0.20267, 0.21539, 0.24151, 0.29625, 0.43267, 0.79421, 1.7568");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12320, 0.13213, 0.15182, 0.19391, 0.29049, 0.53770, 1.1966", \
                        "0.12756, 0.13650, 0.15619, 0.19829, 0.29488, 0.54211, 1.2010", \
                        "0.13741, 0.14633, 0.16603, 0.20815, 0.30476, 0.55201, 1.2109", \
                        "0.15775, 0.16665, 0.18636, 0.22858, 0.32529, 0.57259, 1.2315", \
                        "0.19499, 0.20454, 0.22541, 0.26908, 0.36647, 0.61382, 1.2727", \
                        "0.25323, 0.26401, 0.28741, 0.33492, 0.43613, 0.68511, 1.3438", \
                        "0.35604, 0.36877, 0.39625, 0.45015, 0.55767, 0.80878, 1.4687");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028875, 0.038609, 0.065438, 0.13913, 0.33767, 0.86843, 2.2858", \
                        "0.028856, 0.038593, 0.065423, 0.13902, 0.33760, 0.86825, 2.2860", \
                        "0.028858, 0.038603, 0.065386, 0.13912, 0.33746, 0.86833, 2.2860", \
                        "0.029608, 0.039160, 0.065541, 0.13914, 0.33774, 0.86825, 2.2859", \
                        "0.032998, 0.041985, 0.067415, 0.13988, 0.33801, 0.86829, 2.2857", \
                        "0.040263, 0.048688, 0.071849, 0.14128, 0.33864, 0.86873, 2.2857", \
                        "0.052667, 0.061627, 0.083493, 0.14711, 0.34032, 0.86990, 2.2869");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030498, 0.037886, 0.055715, 0.099918, 0.21859, 0.54891, 1.4423", \
                        "0.030516, 0.037894, 0.055743, 0.099887, 0.21868, 0.54913, 1.4423", \
                        "0.030528, 0.037875, 0.055735, 0.099853, 0.21866, 0.54914, 1.4423", \
                        "0.030632, 0.038061, 0.055812, 0.099943, 0.21866, 0.54881, 1.4423", \
                        "0.033986, 0.041520, 0.059252, 0.10233, 0.21947, 0.54921, 1.4418", \
                        "0.040811, 0.048852, 0.067221, 0.11040, 0.22529, 0.55109, 1.4421", \
                        "0.052164, 0.061207, 0.081030, 0.12443, 0.23520, 0.55498, 1.4444");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079773, 0.0094050, 0.013149, 0.022935, 0.048783, 0.11764, 0.30138", \
                        "0.0078614, 0.0092887, 0.013032, 0.022820, 0.048667, 0.11753, 0.30126", \
                        "0.0077190, 0.0091392, 0.012873, 0.022664, 0.048523, 0.11739, 0.30113", \
                        "0.0076080, 0.0090058, 0.012714, 0.022510, 0.048393, 0.11729, 0.30104", \
                        "0.0078365, 0.0092068, 0.012876, 0.022641, 0.048531, 0.11746, 0.30123", \
                        "0.0091113, 0.010444, 0.014043, 0.023735, 0.049589, 0.11854, 0.30234", \
                        "0.013033, 0.014301, 0.017780, 0.027289, 0.053002, 0.12188, 0.30570");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013810, 0.012505, 0.0089694, -0.00063214, -0.026399, -0.095210, -0.27892", \
                        "0.013713, 0.012407, 0.0088711, -0.00072603, -0.026490, -0.095299, -0.27901", \
                        "0.013599, 0.012288, 0.0087522, -0.00083894, -0.026596, -0.095404, -0.27912", \
                        "0.013468, 0.012153, 0.0086175, -0.00095450, -0.026690, -0.095486, -0.27919", \
                        "0.013492, 0.012152, 0.0085963, -0.00096237, -0.026668, -0.095446, -0.27915", \
                        "0.014377, 0.013002, 0.0093931, -0.00020180, -0.025902, -0.094671, -0.27837", \
                        "0.018017, 0.016585, 0.012887, 0.0031982, -0.022564, -0.091370, -0.27510");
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
                    values ("0.071191, 0.079489, 0.099913, 0.15162, 0.28729, 0.64784, 1.6097", \
                        "0.075382, 0.083677, 0.10410, 0.15581, 0.29147, 0.65194, 1.6139", \
                        "0.085619, 0.093863, 0.11423, 0.16597, 0.30171, 0.66219, 1.6241", \
                        "0.10783, 0.11610, 0.13639, 0.18809, 0.32391, 0.68464, 1.6465", \
                        "0.13889, 0.14760, 0.16836, 0.22028, 0.35626, 0.71701, 1.6791", \
                        "0.17428, 0.18429, 0.20640, 0.25866, 0.39479, 0.75587, 1.7181", \
                        "0.20267, 0.21539, 0.24151, 0.29625, 0.43267, 0.79421, 1.7568");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12320, 0.13213, 0.15182, 0.19391, 0.29049, 0.53770, 1.1966", \
                        "0.12756, 0.13650, 0.15619, 0.19829, 0.29488, 0.54211, 1.2010", \
                        "0.13741, 0.14633, 0.16603, 0.20815, 0.30476, 0.55201, 1.2109", \
                        "0.15775, 0.16665, 0.18636, 0.22858, 0.32529, 0.57259, 1.2315", \
                        "0.19499, 0.20454, 0.22541, 0.26908, 0.36647, 0.61382, 1.2727", \
                        "0.25323, 0.26401, 0.28741, 0.33492, 0.43613, 0.68511, 1.3438", \
                        "0.35604, 0.36877, 0.39625, 0.45015, 0.55767, 0.80878, 1.4687");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028875, 0.038609, 0.065438, 0.13913, 0.33767, 0.86843, 2.2858", \
                        "0.028856, 0.038593, 0.065423, 0.13902, 0.33760, 0.86825, 2.2860", \
                        "0.028858, 0.038603, 0.065386, 0.13912, 0.33746, 0.86833, 2.2860", \
                        "0.029608, 0.039160, 0.065541, 0.13914, 0.33774, 0.86825, 2.2859", \
                        "0.032998, 0.041985, 0.067415, 0.13988, 0.33801, 0.86829, 2.2857", \
                        "0.040263, 0.048688, 0.071849, 0.14128, 0.33864, 0.86873, 2.2857", \
                        "0.052667, 0.061627, 0.083493, 0.14711, 0.34032, 0.86990, 2.2869");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030498, 0.037886, 0.055715, 0.099918, 0.21859, 0.54891, 1.4423", \
                        "0.030516, 0.037894, 0.055743, 0.099887, 0.21868, 0.54913, 1.4423", \
                        "0.030528, 0.037875, 0.055735, 0.099853, 0.21866, 0.54914, 1.4423", \
                        "0.030632, 0.038061, 0.055812, 0.099943, 0.21866, 0.54881, 1.4423", \
                        "0.033986, 0.041520, 0.059252, 0.10233, 0.21947, 0.54921, 1.4418", \
                        "0.040811, 0.048852, 0.067221, 0.11040, 0.22529, 0.55109, 1.4421", \
                        "0.052164, 0.061207, 0.081030, 0.12443, 0.23520, 0.55498, 1.4444");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062068, 0.070214, 0.090316, 0.14160, 0.27681, 0.63709, 1.5987", \
                        "0.066442, 0.074561, 0.094681, 0.14594, 0.28120, 0.64148, 1.6032", \
                        "0.076497, 0.084568, 0.10464, 0.15601, 0.29131, 0.65165, 1.6134", \
                        "0.095330, 0.10354, 0.12376, 0.17517, 0.31073, 0.67112, 1.6328", \
                        "0.11884, 0.12765, 0.14842, 0.20016, 0.33597, 0.69645, 1.6583", \
                        "0.14239, 0.15282, 0.17544, 0.22782, 0.36373, 0.72458, 1.6864", \
                        "0.14990, 0.16354, 0.19150, 0.24774, 0.38464, 0.74600, 1.7082");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10700, 0.11596, 0.13576, 0.17808, 0.27490, 0.52226, 1.1812", \
                        "0.11003, 0.11896, 0.13876, 0.18109, 0.27793, 0.52535, 1.1843", \
                        "0.11909, 0.12805, 0.14783, 0.19017, 0.28702, 0.53441, 1.1934", \
                        "0.14328, 0.15217, 0.17191, 0.21428, 0.31120, 0.55866, 1.2177", \
                        "0.19033, 0.19971, 0.22042, 0.26434, 0.36198, 0.60947, 1.2684", \
                        "0.26195, 0.27247, 0.29493, 0.34088, 0.44134, 0.69130, 1.3499", \
                        "0.37859, 0.39122, 0.41760, 0.46848, 0.57223, 0.82265, 1.4843");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027811, 0.037576, 0.064561, 0.13850, 0.33731, 0.86809, 2.2854", \
                        "0.027773, 0.037586, 0.064500, 0.13830, 0.33731, 0.86812, 2.2857", \
                        "0.027809, 0.037653, 0.064507, 0.13835, 0.33733, 0.86811, 2.2857", \
                        "0.029407, 0.038887, 0.065213, 0.13842, 0.33730, 0.86789, 2.2854", \
                        "0.033370, 0.042259, 0.067286, 0.13969, 0.33762, 0.86810, 2.2854", \
                        "0.041897, 0.050287, 0.073036, 0.14154, 0.33821, 0.86839, 2.2857", \
                        "0.056006, 0.065930, 0.087924, 0.15012, 0.34127, 0.86978, 2.2863");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030514, 0.037857, 0.055635, 0.099743, 0.21863, 0.54907, 1.4423", \
                        "0.030498, 0.037827, 0.055606, 0.099732, 0.21862, 0.54890, 1.4424", \
                        "0.030494, 0.037900, 0.055626, 0.099788, 0.21862, 0.54899, 1.4422", \
                        "0.030611, 0.037956, 0.055776, 0.099800, 0.21860, 0.54910, 1.4421", \
                        "0.034090, 0.041510, 0.059413, 0.10281, 0.21969, 0.54923, 1.4423", \
                        "0.041586, 0.048929, 0.065896, 0.10840, 0.22532, 0.55204, 1.4422", \
                        "0.053378, 0.061709, 0.079427, 0.11996, 0.23095, 0.55517, 1.4462");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0064390, 0.0078844, 0.011636, 0.021398, 0.047207, 0.11603, 0.29973", \
                        "0.0063645, 0.0078086, 0.011561, 0.021328, 0.047138, 0.11596, 0.29966", \
                        "0.0061926, 0.0076209, 0.011364, 0.021149, 0.046981, 0.11581, 0.29952", \
                        "0.0060375, 0.0074419, 0.011165, 0.020961, 0.046828, 0.11569, 0.29940", \
                        "0.0062740, 0.0076487, 0.011326, 0.021102, 0.046985, 0.11589, 0.29962", \
                        "0.0076220, 0.0089513, 0.012555, 0.022250, 0.048108, 0.11703, 0.30080", \
                        "0.011684, 0.012952, 0.016424, 0.025900, 0.051568, 0.12041, 0.30419");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011653, 0.010355, 0.0068449, -0.0026912, -0.028385, -0.097155, -0.28084", \
                        "0.011515, 0.010218, 0.0067106, -0.0028226, -0.028515, -0.097278, -0.28097", \
                        "0.011392, 0.010089, 0.0065781, -0.0029522, -0.028639, -0.097398, -0.28109", \
                        "0.011399, 0.010084, 0.0065597, -0.0029676, -0.028639, -0.097386, -0.28107", \
                        "0.011849, 0.010504, 0.0069370, -0.0026113, -0.028272, -0.096998, -0.28068", \
                        "0.013338, 0.011952, 0.0083228, -0.0012841, -0.026977, -0.095721, -0.27939", \
                        "0.017318, 0.015867, 0.012145, 0.0024306, -0.023343, -0.092147, -0.27587");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062068, 0.070214, 0.090316, 0.14160, 0.27681, 0.63709, 1.5987", \
                        "0.066442, 0.074561, 0.094681, 0.14594, 0.28120, 0.64148, 1.6032", \
                        "0.076497, 0.084568, 0.10464, 0.15601, 0.29131, 0.65165, 1.6134", \
                        "0.095330, 0.10354, 0.12376, 0.17517, 0.31073, 0.67112, 1.6328", \
                        "0.11884, 0.12765, 0.14842, 0.20016, 0.33597, 0.69645, 1.6583", \
                        "0.14239, 0.15282, 0.17544, 0.22782, 0.36373, 0.72458, 1.6864", \
                        "0.14990, 0.16354, 0.19150, 0.24774, 0.38464, 0.74600, 1.7082");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10700, 0.11596, 0.13576, 0.17808, 0.27490, 0.52226, 1.1812", \
                        "0.11003, 0.11896, 0.13876, 0.18109, 0.27793, 0.52535, 1.1843", \
                        "0.11909, 0.12805, 0.14783, 0.19017, 0.28702, 0.53441, 1.1934", \
                        "0.14328, 0.15217, 0.17191, 0.21428, 0.31120, 0.55866, 1.2177", \
                        "0.19033, 0.19971, 0.22042, 0.26434, 0.36198, 0.60947, 1.2684", \
                        "0.26195, 0.27247, 0.29493, 0.34088, 0.44134, 0.69130, 1.3499", \
                        "0.37859, 0.39122, 0.41760, 0.46848, 0.57223, 0.82265, 1.4843");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027811, 0.037576, 0.064561, 0.13850, 0.33731, 0.86809, 2.2854", \
                        "0.027773, 0.037586, 0.064500, 0.13830, 0.33731, 0.86812, 2.2857", \
                        "0.027809, 0.037653, 0.064507, 0.13835, 0.33733, 0.86811, 2.2857", \
                        "0.029407, 0.038887, 0.065213, 0.13842, 0.33730, 0.86789, 2.2854", \
                        "0.033370, 0.042259, 0.067286, 0.13969, 0.33762, 0.86810, 2.2854", \
                        "0.041897, 0.050287, 0.073036, 0.14154, 0.33821, 0.86839, 2.2857", \
                        "0.056006, 0.065930, 0.087924, 0.15012, 0.34127, 0.86978, 2.2863");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030514, 0.037857, 0.055635, 0.099743, 0.21863, 0.54907, 1.4423", \
                        "0.030498, 0.037827, 0.055606, 0.099732, 0.21862, 0.54890, 1.4424", \
                        "0.030494, 0.037900, 0.055626, 0.099788, 0.21862, 0.54899, 1.4422", \
                        "0.030611, 0.037956, 0.055776, 0.099800, 0.21860, 0.54910, 1.4421", \
                        "0.034090, 0.041510, 0.059413, 0.10281, 0.21969, 0.54923, 1.4423", \
                        "0.041586, 0.048929, 0.065896, 0.10840, 0.22532, 0.55204, 1.4422", \
                        "0.053378, 0.061709, 0.079427, 0.11996, 0.23095, 0.55517, 1.4462");
                }
            }
        }
    }
}
