/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v20") {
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
    operating_conditions ("ff_125C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v20";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 1.8871;
        leakage_power () {
            value : 2.5664;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.0122;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.6309;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.3390;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0048310;
            rise_capacitance : 0.0048325;
            fall_capacitance : 0.0048294;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023313;
            rise_capacitance : 0.0023281;
            fall_capacitance : 0.0023344;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.078161;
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
                    values ("0.086117, 0.098054, 0.12813, 0.20537, 0.40760, 0.94380, 2.3731", \
                        "0.092456, 0.10438, 0.13444, 0.21164, 0.41390, 0.95011, 2.3795", \
                        "0.10792, 0.11980, 0.14969, 0.22674, 0.42901, 0.96539, 2.3948", \
                        "0.14608, 0.15766, 0.18704, 0.26337, 0.46547, 1.0021, 2.4318", \
                        "0.23372, 0.24505, 0.27343, 0.34815, 0.54880, 1.0851, 2.5150", \
                        "0.41496, 0.42715, 0.45531, 0.52799, 0.72570, 1.2596, 2.6886", \
                        "0.78296, 0.79600, 0.82501, 0.89650, 1.0913, 1.6211, 3.0472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26788, 0.27376, 0.28670, 0.31311, 0.36720, 0.49211, 0.81748", \
                        "0.27107, 0.27693, 0.28987, 0.31627, 0.37036, 0.49527, 0.82067", \
                        "0.28153, 0.28740, 0.30030, 0.32669, 0.38080, 0.50573, 0.83099", \
                        "0.31096, 0.31680, 0.32970, 0.35607, 0.41017, 0.53511, 0.86044", \
                        "0.38347, 0.38932, 0.40218, 0.42854, 0.48264, 0.60756, 0.93286", \
                        "0.51463, 0.52049, 0.53341, 0.55986, 0.61399, 0.73891, 1.0643", \
                        "0.70427, 0.71015, 0.72302, 0.74951, 0.80380, 0.92892, 1.2545");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052993, 0.066948, 0.10547, 0.21071, 0.49665, 1.2611, 3.3025", \
                        "0.052993, 0.067039, 0.10549, 0.21087, 0.49668, 1.2611, 3.3026", \
                        "0.053004, 0.067013, 0.10541, 0.21076, 0.49659, 1.2612, 3.3026", \
                        "0.053145, 0.067192, 0.10551, 0.21079, 0.49654, 1.2611, 3.3026", \
                        "0.057212, 0.069951, 0.10635, 0.21078, 0.49658, 1.2611, 3.3027", \
                        "0.064976, 0.076896, 0.11047, 0.21174, 0.49687, 1.2611, 3.3026", \
                        "0.070816, 0.082721, 0.11512, 0.21289, 0.49731, 1.2614, 3.3025");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026817, 0.030928, 0.040700, 0.063536, 0.12019, 0.27693, 0.71393", \
                        "0.026828, 0.030939, 0.040722, 0.063553, 0.12020, 0.27693, 0.71401", \
                        "0.026833, 0.030929, 0.040725, 0.063573, 0.12020, 0.27686, 0.71391", \
                        "0.026838, 0.030936, 0.040733, 0.063584, 0.12021, 0.27689, 0.71405", \
                        "0.026842, 0.030949, 0.040746, 0.063591, 0.12021, 0.27686, 0.71386", \
                        "0.027017, 0.031127, 0.040950, 0.063763, 0.12029, 0.27690, 0.71403", \
                        "0.027116, 0.031244, 0.041046, 0.063840, 0.12045, 0.27728, 0.71426");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035069, 0.036698, 0.041076, 0.052692, 0.083185, 0.16411, 0.37955", \
                        "0.035065, 0.036681, 0.041057, 0.052646, 0.083180, 0.16411, 0.37953", \
                        "0.035431, 0.037043, 0.041392, 0.052954, 0.083492, 0.16443, 0.37988", \
                        "0.037501, 0.039079, 0.043347, 0.054800, 0.085312, 0.16630, 0.38180", \
                        "0.044300, 0.045796, 0.049905, 0.061112, 0.091407, 0.17234, 0.38790", \
                        "0.058911, 0.060350, 0.064292, 0.075195, 0.10503, 0.18562, 0.40107", \
                        "0.086709, 0.088093, 0.091956, 0.10264, 0.13200, 0.21198, 0.42702");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050011, 0.048390, 0.044169, 0.032992, 0.0028764, -0.077833, -0.29343", \
                        "0.049394, 0.047763, 0.043543, 0.032365, 0.0022561, -0.078441, -0.29403", \
                        "0.048653, 0.047033, 0.042802, 0.031612, 0.0015129, -0.079194, -0.29483", \
                        "0.048057, 0.046420, 0.042183, 0.030981, 0.00088723, -0.079821, -0.29538", \
                        "0.048461, 0.046821, 0.042577, 0.031380, 0.0012571, -0.079439, -0.29500", \
                        "0.051835, 0.050179, 0.045935, 0.034713, 0.0046154, -0.076063, -0.29160", \
                        "0.058120, 0.056484, 0.052205, 0.041003, 0.010943, -0.069706, -0.28525");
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
                    values ("0.086117, 0.098054, 0.12813, 0.20537, 0.40760, 0.94380, 2.3731", \
                        "0.092456, 0.10438, 0.13444, 0.21164, 0.41390, 0.95011, 2.3795", \
                        "0.10792, 0.11980, 0.14969, 0.22674, 0.42901, 0.96539, 2.3948", \
                        "0.14608, 0.15766, 0.18704, 0.26337, 0.46547, 1.0021, 2.4318", \
                        "0.23372, 0.24505, 0.27343, 0.34815, 0.54880, 1.0851, 2.5150", \
                        "0.41496, 0.42715, 0.45531, 0.52799, 0.72570, 1.2596, 2.6886", \
                        "0.78296, 0.79600, 0.82501, 0.89650, 1.0913, 1.6211, 3.0472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26788, 0.27376, 0.28670, 0.31311, 0.36720, 0.49211, 0.81748", \
                        "0.27107, 0.27693, 0.28987, 0.31627, 0.37036, 0.49527, 0.82067", \
                        "0.28153, 0.28740, 0.30030, 0.32669, 0.38080, 0.50573, 0.83099", \
                        "0.31096, 0.31680, 0.32970, 0.35607, 0.41017, 0.53511, 0.86044", \
                        "0.38347, 0.38932, 0.40218, 0.42854, 0.48264, 0.60756, 0.93286", \
                        "0.51463, 0.52049, 0.53341, 0.55986, 0.61399, 0.73891, 1.0643", \
                        "0.70427, 0.71015, 0.72302, 0.74951, 0.80380, 0.92892, 1.2545");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052993, 0.066948, 0.10547, 0.21071, 0.49665, 1.2611, 3.3025", \
                        "0.052993, 0.067039, 0.10549, 0.21087, 0.49668, 1.2611, 3.3026", \
                        "0.053004, 0.067013, 0.10541, 0.21076, 0.49659, 1.2612, 3.3026", \
                        "0.053145, 0.067192, 0.10551, 0.21079, 0.49654, 1.2611, 3.3026", \
                        "0.057212, 0.069951, 0.10635, 0.21078, 0.49658, 1.2611, 3.3027", \
                        "0.064976, 0.076896, 0.11047, 0.21174, 0.49687, 1.2611, 3.3026", \
                        "0.070816, 0.082721, 0.11512, 0.21289, 0.49731, 1.2614, 3.3025");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026817, 0.030928, 0.040700, 0.063536, 0.12019, 0.27693, 0.71393", \
                        "0.026828, 0.030939, 0.040722, 0.063553, 0.12020, 0.27693, 0.71401", \
                        "0.026833, 0.030929, 0.040725, 0.063573, 0.12020, 0.27686, 0.71391", \
                        "0.026838, 0.030936, 0.040733, 0.063584, 0.12021, 0.27689, 0.71405", \
                        "0.026842, 0.030949, 0.040746, 0.063591, 0.12021, 0.27686, 0.71386", \
                        "0.027017, 0.031127, 0.040950, 0.063763, 0.12029, 0.27690, 0.71403", \
                        "0.027116, 0.031244, 0.041046, 0.063840, 0.12045, 0.27728, 0.71426");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054451, 0.065744, 0.094942, 0.17110, 0.37217, 0.90753, 2.3365", \
                        "0.056942, 0.068129, 0.097423, 0.17397, 0.37556, 0.91122, 2.3403", \
                        "0.063204, 0.074278, 0.10336, 0.17988, 0.38193, 0.91816, 2.3475", \
                        "0.074542, 0.087476, 0.11795, 0.19386, 0.39579, 0.93244, 2.3623", \
                        "0.097605, 0.11270, 0.14885, 0.23156, 0.43123, 0.96640, 2.3960", \
                        "0.14985, 0.16814, 0.21110, 0.30826, 0.52427, 1.0528, 2.4773", \
                        "0.25564, 0.27935, 0.33415, 0.45319, 0.70975, 1.2721, 2.6800");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015534, 0.018357, 0.025394, 0.043110, 0.089158, 0.21122, 0.53662", \
                        "0.019656, 0.022299, 0.029209, 0.046908, 0.092968, 0.21499, 0.54043", \
                        "0.025891, 0.029705, 0.038164, 0.056055, 0.10202, 0.22397, 0.54941", \
                        "0.031133, 0.036736, 0.049308, 0.074760, 0.12341, 0.24501, 0.57022", \
                        "0.030606, 0.038816, 0.057372, 0.095134, 0.16560, 0.29454, 0.61876", \
                        "0.012042, 0.023801, 0.050843, 0.10668, 0.21109, 0.39554, 0.73294", \
                        "-0.053663, -0.037180, 0.0012504, 0.082294, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047596, 0.062693, 0.10294, 0.21022, 0.49652, 1.2611, 3.3027", \
                        "0.047567, 0.062584, 0.10293, 0.21035, 0.49659, 1.2611, 3.3025", \
                        "0.048606, 0.063104, 0.10299, 0.21040, 0.49651, 1.2612, 3.3026", \
                        "0.061036, 0.072876, 0.10820, 0.21067, 0.49660, 1.2610, 3.3026", \
                        "0.082947, 0.096827, 0.13274, 0.22503, 0.49772, 1.2611, 3.3027", \
                        "0.12127, 0.13626, 0.17514, 0.27541, 0.52756, 1.2621, 3.3027", \
                        "0.20235, 0.21806, 0.25944, 0.36760, 0.63800, 1.3204, 3.3028");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013154, 0.016572, 0.025356, 0.048433, 0.11016, 0.27500, 0.71536", \
                        "0.014395, 0.017269, 0.025394, 0.048412, 0.11016, 0.27501, 0.71537", \
                        "0.021418, 0.024183, 0.030614, 0.050143, 0.11017, 0.27504, 0.71542", \
                        "0.034270, 0.038181, 0.046948, 0.065521, 0.11542, 0.27510, 0.71552", \
                        "0.058324, 0.063942, 0.076440, 0.10209, 0.15251, 0.28626, 0.71565", \
                        "0.10497, 0.11349, 0.13194, 0.16837, 0.23758, 0.36859, 0.73433", \
                        "0.19935, 0.21269, 0.24071, 0.29454, 0.39181, 0.57083, 0.91045");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012924, 0.014608, 0.019004, 0.030469, 0.060814, 0.14159, 0.35696", \
                        "0.012689, 0.014363, 0.018778, 0.030286, 0.060729, 0.14155, 0.35695", \
                        "0.012498, 0.014139, 0.018521, 0.030065, 0.060573, 0.14148, 0.35693", \
                        "0.012617, 0.014210, 0.018471, 0.029877, 0.060355, 0.14134, 0.35690", \
                        "0.014439, 0.015853, 0.019785, 0.030728, 0.060679, 0.14137, 0.35686", \
                        "0.020426, 0.021575, 0.024986, 0.035039, 0.063681, 0.14298, 0.35755", \
                        "0.035841, 0.036605, 0.039150, 0.047696, 0.074231, 0.15057, 0.36189");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00066783, -0.00091217, -0.0050824, -0.016431, -0.046655, -0.12736, -0.34295", \
                        "0.00049663, -0.0010549, -0.0052590, -0.016544, -0.046747, -0.12744, -0.34300", \
                        "0.00044747, -0.0011232, -0.0053193, -0.016609, -0.046793, -0.12746, -0.34304", \
                        "0.00089327, -0.00075209, -0.0050545, -0.016436, -0.046707, -0.12746, -0.34302", \
                        "0.0029816, 0.0011972, -0.0034129, -0.015263, -0.046004, -0.12709, -0.34287", \
                        "0.0091873, 0.0072073, 0.0021294, -0.010679, -0.042819, -0.12524, -0.34192", \
                        "0.024976, 0.022769, 0.017105, 0.0029590, -0.031737, -0.11777, -0.33772");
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
                    values ("0.054451, 0.065744, 0.094942, 0.17110, 0.37217, 0.90753, 2.3365", \
                        "0.056942, 0.068129, 0.097423, 0.17397, 0.37556, 0.91122, 2.3403", \
                        "0.063204, 0.074278, 0.10336, 0.17988, 0.38193, 0.91816, 2.3475", \
                        "0.074542, 0.087476, 0.11795, 0.19386, 0.39579, 0.93244, 2.3623", \
                        "0.097605, 0.11270, 0.14885, 0.23156, 0.43123, 0.96640, 2.3960", \
                        "0.14985, 0.16814, 0.21110, 0.30826, 0.52427, 1.0528, 2.4773", \
                        "0.25564, 0.27935, 0.33415, 0.45319, 0.70975, 1.2721, 2.6800");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015534, 0.018357, 0.025394, 0.043110, 0.089158, 0.21122, 0.53662", \
                        "0.019656, 0.022299, 0.029209, 0.046908, 0.092968, 0.21499, 0.54043", \
                        "0.025891, 0.029705, 0.038164, 0.056055, 0.10202, 0.22397, 0.54941", \
                        "0.031133, 0.036736, 0.049308, 0.074760, 0.12341, 0.24501, 0.57022", \
                        "0.030606, 0.038816, 0.057372, 0.095134, 0.16560, 0.29454, 0.61876", \
                        "0.012042, 0.023801, 0.050843, 0.10668, 0.21109, 0.39554, 0.73294", \
                        "-0.053663, -0.037180, 0.0012504, 0.082294, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047596, 0.062693, 0.10294, 0.21022, 0.49652, 1.2611, 3.3027", \
                        "0.047567, 0.062584, 0.10293, 0.21035, 0.49659, 1.2611, 3.3025", \
                        "0.048606, 0.063104, 0.10299, 0.21040, 0.49651, 1.2612, 3.3026", \
                        "0.061036, 0.072876, 0.10820, 0.21067, 0.49660, 1.2610, 3.3026", \
                        "0.082947, 0.096827, 0.13274, 0.22503, 0.49772, 1.2611, 3.3027", \
                        "0.12127, 0.13626, 0.17514, 0.27541, 0.52756, 1.2621, 3.3027", \
                        "0.20235, 0.21806, 0.25944, 0.36760, 0.63800, 1.3204, 3.3028");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013154, 0.016572, 0.025356, 0.048433, 0.11016, 0.27500, 0.71536", \
                        "0.014395, 0.017269, 0.025394, 0.048412, 0.11016, 0.27501, 0.71537", \
                        "0.021418, 0.024183, 0.030614, 0.050143, 0.11017, 0.27504, 0.71542", \
                        "0.034270, 0.038181, 0.046948, 0.065521, 0.11542, 0.27510, 0.71552", \
                        "0.058324, 0.063942, 0.076440, 0.10209, 0.15251, 0.28626, 0.71565", \
                        "0.10497, 0.11349, 0.13194, 0.16837, 0.23758, 0.36859, 0.73433", \
                        "0.19935, 0.21269, 0.24071, 0.29454, 0.39181, 0.57083, 0.91045");
                }
            }
        }
    }
}
