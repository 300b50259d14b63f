/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
        cell_leakage_power : 0.010573;
        leakage_power () {
            value : 0.012500;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091968;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.011401;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091956;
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
            capacitance : 0.0020016;
            rise_capacitance : 0.0019970;
            fall_capacitance : 0.0020062;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018774;
            rise_capacitance : 0.0018770;
            fall_capacitance : 0.0018778;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.11954;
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
                    values ("0.067018, 0.075328, 0.096033, 0.14891, 0.28794, 0.65747, 1.6434", \
                        "0.071646, 0.079926, 0.10061, 0.15358, 0.29258, 0.66203, 1.6480", \
                        "0.082682, 0.090919, 0.11153, 0.16451, 0.30360, 0.67308, 1.6591", \
                        "0.10682, 0.11506, 0.13558, 0.18853, 0.32773, 0.69750, 1.6834", \
                        "0.14175, 0.15039, 0.17125, 0.22436, 0.36375, 0.73369, 1.7199", \
                        "0.18287, 0.19274, 0.21465, 0.26781, 0.40743, 0.77758, 1.7639", \
                        "0.21318, 0.22612, 0.25201, 0.30668, 0.44583, 0.81623, 1.8029");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13206, 0.14085, 0.15971, 0.19879, 0.28580, 0.50519, 1.0886", \
                        "0.13676, 0.14557, 0.16442, 0.20350, 0.29050, 0.50994, 1.0934", \
                        "0.14881, 0.15756, 0.17638, 0.21546, 0.30248, 0.52191, 1.1053", \
                        "0.17555, 0.18429, 0.20309, 0.24215, 0.32922, 0.54869, 1.1321", \
                        "0.23256, 0.24167, 0.26087, 0.30033, 0.38767, 0.60717, 1.1906", \
                        "0.33254, 0.34293, 0.36453, 0.40751, 0.49807, 0.71880, 1.3022", \
                        "0.49593, 0.50895, 0.53567, 0.58583, 0.68294, 0.90614, 1.4908");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024364, 0.034151, 0.061104, 0.13454, 0.33171, 0.85822, 2.2645", \
                        "0.024417, 0.034197, 0.061151, 0.13470, 0.33195, 0.85839, 2.2643", \
                        "0.024334, 0.034198, 0.061167, 0.13469, 0.33193, 0.85837, 2.2643", \
                        "0.024979, 0.034581, 0.061286, 0.13452, 0.33179, 0.85842, 2.2643", \
                        "0.027765, 0.036871, 0.062558, 0.13519, 0.33211, 0.85821, 2.2646", \
                        "0.034532, 0.042588, 0.065898, 0.13637, 0.33287, 0.85883, 2.2646", \
                        "0.047390, 0.055421, 0.076171, 0.14018, 0.33378, 0.85971, 2.2651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027047, 0.033594, 0.049249, 0.087506, 0.18910, 0.47257, 1.2415", \
                        "0.026982, 0.033625, 0.049218, 0.087506, 0.18911, 0.47256, 1.2416", \
                        "0.027062, 0.033610, 0.049276, 0.087515, 0.18911, 0.47249, 1.2416", \
                        "0.027098, 0.033598, 0.049323, 0.087540, 0.18913, 0.47250, 1.2415", \
                        "0.028943, 0.035436, 0.050727, 0.088313, 0.18942, 0.47251, 1.2416", \
                        "0.035029, 0.041994, 0.057869, 0.095385, 0.19434, 0.47397, 1.2416", \
                        "0.047877, 0.056046, 0.073257, 0.11068, 0.20470, 0.47836, 1.2431");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0080587, 0.0095164, 0.013295, 0.023096, 0.048962, 0.11783, 0.30157", \
                        "0.0079502, 0.0094061, 0.013179, 0.022992, 0.048855, 0.11772, 0.30146", \
                        "0.0077938, 0.0092345, 0.012989, 0.022813, 0.048684, 0.11756, 0.30131", \
                        "0.0075468, 0.0089737, 0.012716, 0.022540, 0.048464, 0.11737, 0.30113", \
                        "0.0073675, 0.0087713, 0.012488, 0.022300, 0.048232, 0.11717, 0.30097", \
                        "0.0074699, 0.0088564, 0.012541, 0.022320, 0.048249, 0.11724, 0.30106", \
                        "0.0083025, 0.0096634, 0.013313, 0.023050, 0.048962, 0.11795, 0.30181");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013325, 0.012076, 0.0086558, -0.00075515, -0.026394, -0.095144, -0.27879", \
                        "0.013179, 0.011927, 0.0085148, -0.00091424, -0.026545, -0.095291, -0.27897", \
                        "0.013021, 0.011758, 0.0083384, -0.0010803, -0.026697, -0.095480, -0.27914", \
                        "0.012892, 0.011633, 0.0082005, -0.0012396, -0.026850, -0.095581, -0.27924", \
                        "0.012771, 0.011495, 0.0080382, -0.0013923, -0.026980, -0.095686, -0.27935", \
                        "0.012707, 0.011414, 0.0079146, -0.0015309, -0.027084, -0.095748, -0.27939", \
                        "0.013065, 0.011722, 0.0081734, -0.0013222, -0.026870, -0.095485, -0.27909");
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
                    values ("0.067018, 0.075328, 0.096033, 0.14891, 0.28794, 0.65747, 1.6434", \
                        "0.071646, 0.079926, 0.10061, 0.15358, 0.29258, 0.66203, 1.6480", \
                        "0.082682, 0.090919, 0.11153, 0.16451, 0.30360, 0.67308, 1.6591", \
                        "0.10682, 0.11506, 0.13558, 0.18853, 0.32773, 0.69750, 1.6834", \
                        "0.14175, 0.15039, 0.17125, 0.22436, 0.36375, 0.73369, 1.7199", \
                        "0.18287, 0.19274, 0.21465, 0.26781, 0.40743, 0.77758, 1.7639", \
                        "0.21318, 0.22612, 0.25201, 0.30668, 0.44583, 0.81623, 1.8029");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13206, 0.14085, 0.15971, 0.19879, 0.28580, 0.50519, 1.0886", \
                        "0.13676, 0.14557, 0.16442, 0.20350, 0.29050, 0.50994, 1.0934", \
                        "0.14881, 0.15756, 0.17638, 0.21546, 0.30248, 0.52191, 1.1053", \
                        "0.17555, 0.18429, 0.20309, 0.24215, 0.32922, 0.54869, 1.1321", \
                        "0.23256, 0.24167, 0.26087, 0.30033, 0.38767, 0.60717, 1.1906", \
                        "0.33254, 0.34293, 0.36453, 0.40751, 0.49807, 0.71880, 1.3022", \
                        "0.49593, 0.50895, 0.53567, 0.58583, 0.68294, 0.90614, 1.4908");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024364, 0.034151, 0.061104, 0.13454, 0.33171, 0.85822, 2.2645", \
                        "0.024417, 0.034197, 0.061151, 0.13470, 0.33195, 0.85839, 2.2643", \
                        "0.024334, 0.034198, 0.061167, 0.13469, 0.33193, 0.85837, 2.2643", \
                        "0.024979, 0.034581, 0.061286, 0.13452, 0.33179, 0.85842, 2.2643", \
                        "0.027765, 0.036871, 0.062558, 0.13519, 0.33211, 0.85821, 2.2646", \
                        "0.034532, 0.042588, 0.065898, 0.13637, 0.33287, 0.85883, 2.2646", \
                        "0.047390, 0.055421, 0.076171, 0.14018, 0.33378, 0.85971, 2.2651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027047, 0.033594, 0.049249, 0.087506, 0.18910, 0.47257, 1.2415", \
                        "0.026982, 0.033625, 0.049218, 0.087506, 0.18911, 0.47256, 1.2416", \
                        "0.027062, 0.033610, 0.049276, 0.087515, 0.18911, 0.47249, 1.2416", \
                        "0.027098, 0.033598, 0.049323, 0.087540, 0.18913, 0.47250, 1.2415", \
                        "0.028943, 0.035436, 0.050727, 0.088313, 0.18942, 0.47251, 1.2416", \
                        "0.035029, 0.041994, 0.057869, 0.095385, 0.19434, 0.47397, 1.2416", \
                        "0.047877, 0.056046, 0.073257, 0.11068, 0.20470, 0.47836, 1.2431");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059248, 0.067485, 0.088067, 0.14068, 0.27939, 0.64862, 1.6343", \
                        "0.063976, 0.072206, 0.092771, 0.14548, 0.28410, 0.65341, 1.6392", \
                        "0.074879, 0.083049, 0.10350, 0.15630, 0.29511, 0.66442, 1.6502", \
                        "0.096265, 0.10452, 0.12503, 0.17783, 0.31687, 0.68638, 1.6722", \
                        "0.12487, 0.13363, 0.15451, 0.20749, 0.34678, 0.71645, 1.7024", \
                        "0.15558, 0.16597, 0.18834, 0.24144, 0.38071, 0.75074, 1.7368", \
                        "0.16919, 0.18318, 0.21080, 0.26636, 0.40534, 0.77525, 1.7617");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11514, 0.12394, 0.14278, 0.18182, 0.26885, 0.48828, 1.0717", \
                        "0.11884, 0.12765, 0.14650, 0.18555, 0.27259, 0.49204, 1.0755", \
                        "0.12984, 0.13858, 0.15741, 0.19645, 0.28349, 0.50295, 1.0864", \
                        "0.15820, 0.16692, 0.18567, 0.22473, 0.31185, 0.53136, 1.1149", \
                        "0.22209, 0.23119, 0.25051, 0.29010, 0.37754, 0.59718, 1.1807", \
                        "0.32788, 0.33884, 0.36084, 0.40332, 0.49378, 0.71506, 1.2984", \
                        "0.49536, 0.50951, 0.53755, 0.58742, 0.68210, 0.90463, 1.4905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023853, 0.033640, 0.060604, 0.13431, 0.33156, 0.85810, 2.2642", \
                        "0.023779, 0.033627, 0.060690, 0.13434, 0.33149, 0.85802, 2.2643", \
                        "0.023848, 0.033723, 0.060694, 0.13433, 0.33134, 0.85811, 2.2641", \
                        "0.025107, 0.034554, 0.061056, 0.13434, 0.33147, 0.85794, 2.2640", \
                        "0.028500, 0.037269, 0.062680, 0.13509, 0.33162, 0.85819, 2.2641", \
                        "0.036734, 0.044769, 0.067103, 0.13623, 0.33248, 0.85857, 2.2641", \
                        "0.051850, 0.060493, 0.080405, 0.14192, 0.33338, 0.85918, 2.2650");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027076, 0.033608, 0.049250, 0.087500, 0.18909, 0.47250, 1.2416", \
                        "0.027023, 0.033590, 0.049245, 0.087516, 0.18912, 0.47258, 1.2416", \
                        "0.027019, 0.033590, 0.049275, 0.087507, 0.18914, 0.47247, 1.2416", \
                        "0.027013, 0.033652, 0.049400, 0.087569, 0.18912, 0.47258, 1.2416", \
                        "0.029785, 0.036209, 0.051392, 0.088776, 0.18954, 0.47263, 1.2416", \
                        "0.039415, 0.045757, 0.059866, 0.095737, 0.19517, 0.47463, 1.2414", \
                        "0.054649, 0.062634, 0.078460, 0.11181, 0.20277, 0.47885, 1.2447");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0068161, 0.0082981, 0.012086, 0.021874, 0.047708, 0.11652, 0.30023", \
                        "0.0067566, 0.0082238, 0.012000, 0.021815, 0.047633, 0.11646, 0.30016", \
                        "0.0065610, 0.0080041, 0.011775, 0.021586, 0.047443, 0.11629, 0.30000", \
                        "0.0062537, 0.0076849, 0.011440, 0.021262, 0.047170, 0.11605, 0.29977", \
                        "0.0060570, 0.0074623, 0.011182, 0.021004, 0.046930, 0.11586, 0.29961", \
                        "0.0062149, 0.0076004, 0.011284, 0.021069, 0.046994, 0.11596, 0.29976", \
                        "0.0071766, 0.0085340, 0.012179, 0.021915, 0.047826, 0.11679, 0.30063");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011258, 0.010010, 0.0066002, -0.0028432, -0.028471, -0.097212, -0.28088", \
                        "0.011119, 0.0098645, 0.0064425, -0.0029920, -0.028620, -0.097357, -0.28103", \
                        "0.010955, 0.0096936, 0.0062757, -0.0031607, -0.028786, -0.097543, -0.28120", \
                        "0.010844, 0.0095764, 0.0061213, -0.0033142, -0.028915, -0.097629, -0.28132", \
                        "0.010814, 0.0095190, 0.0060384, -0.0034019, -0.028966, -0.097636, -0.28128", \
                        "0.011081, 0.0097590, 0.0062411, -0.0032333, -0.028780, -0.097412, -0.28103", \
                        "0.012053, 0.010702, 0.0071223, -0.0023992, -0.027964, -0.096568, -0.28015");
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
                    values ("0.059248, 0.067485, 0.088067, 0.14068, 0.27939, 0.64862, 1.6343", \
                        "0.063976, 0.072206, 0.092771, 0.14548, 0.28410, 0.65341, 1.6392", \
                        "0.074879, 0.083049, 0.10350, 0.15630, 0.29511, 0.66442, 1.6502", \
                        "0.096265, 0.10452, 0.12503, 0.17783, 0.31687, 0.68638, 1.6722", \
                        "0.12487, 0.13363, 0.15451, 0.20749, 0.34678, 0.71645, 1.7024", \
                        "0.15558, 0.16597, 0.18834, 0.24144, 0.38071, 0.75074, 1.7368", \
                        "0.16919, 0.18318, 0.21080, 0.26636, 0.40534, 0.77525, 1.7617");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11514, 0.12394, 0.14278, 0.18182, 0.26885, 0.48828, 1.0717", \
                        "0.11884, 0.12765, 0.14650, 0.18555, 0.27259, 0.49204, 1.0755", \
                        "0.12984, 0.13858, 0.15741, 0.19645, 0.28349, 0.50295, 1.0864", \
                        "0.15820, 0.16692, 0.18567, 0.22473, 0.31185, 0.53136, 1.1149", \
                        "0.22209, 0.23119, 0.25051, 0.29010, 0.37754, 0.59718, 1.1807", \
                        "0.32788, 0.33884, 0.36084, 0.40332, 0.49378, 0.71506, 1.2984", \
                        "0.49536, 0.50951, 0.53755, 0.58742, 0.68210, 0.90463, 1.4905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023853, 0.033640, 0.060604, 0.13431, 0.33156, 0.85810, 2.2642", \
                        "0.023779, 0.033627, 0.060690, 0.13434, 0.33149, 0.85802, 2.2643", \
                        "0.023848, 0.033723, 0.060694, 0.13433, 0.33134, 0.85811, 2.2641", \
                        "0.025107, 0.034554, 0.061056, 0.13434, 0.33147, 0.85794, 2.2640", \
                        "0.028500, 0.037269, 0.062680, 0.13509, 0.33162, 0.85819, 2.2641", \
                        "0.036734, 0.044769, 0.067103, 0.13623, 0.33248, 0.85857, 2.2641", \
                        "0.051850, 0.060493, 0.080405, 0.14192, 0.33338, 0.85918, 2.2650");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027076, 0.033608, 0.049250, 0.087500, 0.18909, 0.47250, 1.2416", \
                        "0.027023, 0.033590, 0.049245, 0.087516, 0.18912, 0.47258, 1.2416", \
                        "0.027019, 0.033590, 0.049275, 0.087507, 0.18914, 0.47247, 1.2416", \
                        "0.027013, 0.033652, 0.049400, 0.087569, 0.18912, 0.47258, 1.2416", \
                        "0.029785, 0.036209, 0.051392, 0.088776, 0.18954, 0.47263, 1.2416", \
                        "0.039415, 0.045757, 0.059866, 0.095737, 0.19517, 0.47463, 1.2414", \
                        "0.054649, 0.062634, 0.078460, 0.11181, 0.20277, 0.47885, 1.2447");
                }
            }
        }
    }
}
