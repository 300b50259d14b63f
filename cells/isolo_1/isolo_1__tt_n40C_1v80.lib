/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__tt_n40C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.010983;
        leakage_power () {
            value : 0.010696;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091192;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.012359;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.011758;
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
            capacitance : 0.0019026;
            rise_capacitance : 0.0019026;
            fall_capacitance : 0.0019027;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019617;
            rise_capacitance : 0.0019623;
            fall_capacitance : 0.0019611;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.049059;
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
                    values ("0.10885, 0.12695, 0.17436, 0.29918, 0.63067, 1.5149, 3.8757", \
                        "0.11359, 0.13167, 0.17907, 0.30400, 0.63553, 1.5198, 3.8805", \
                        "0.12460, 0.14255, 0.19005, 0.31516, 0.64696, 1.5313, 3.8921", \
                        "0.14528, 0.16322, 0.21063, 0.33584, 0.66793, 1.5525, 3.9135", \
                        "0.17462, 0.19253, 0.23986, 0.36513, 0.69745, 1.5823, 3.9434", \
                        "0.21122, 0.22914, 0.27632, 0.40150, 0.73395, 1.6191, 3.9805", \
                        "0.24132, 0.25958, 0.30690, 0.43186, 0.76419, 1.6496, 4.0112");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080873, 0.086006, 0.098408, 0.12829, 0.20410, 0.40466, 0.93941", \
                        "0.086816, 0.091942, 0.10436, 0.13424, 0.21004, 0.41060, 0.94540", \
                        "0.10147, 0.10660, 0.11902, 0.14891, 0.22473, 0.42528, 0.96008", \
                        "0.13629, 0.14146, 0.15392, 0.18386, 0.25972, 0.46028, 0.99509", \
                        "0.20781, 0.21333, 0.22641, 0.25703, 0.33301, 0.53353, 1.0683", \
                        "0.33330, 0.33970, 0.35433, 0.38674, 0.46393, 0.66505, 1.1997", \
                        "0.55081, 0.55916, 0.57776, 0.61531, 0.69519, 0.89638, 1.4318");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072266, 0.095828, 0.15877, 0.32627, 0.77369, 1.9683, 5.1581", \
                        "0.072272, 0.095861, 0.15878, 0.32625, 0.77368, 1.9683, 5.1581", \
                        "0.072257, 0.095854, 0.15863, 0.32644, 0.77376, 1.9683, 5.1580", \
                        "0.072281, 0.095853, 0.15861, 0.32643, 0.77380, 1.9682, 5.1581", \
                        "0.072498, 0.096075, 0.15884, 0.32644, 0.77382, 1.9683, 5.1579", \
                        "0.073368, 0.096577, 0.15906, 0.32669, 0.77394, 1.9684, 5.1581", \
                        "0.077006, 0.099127, 0.16003, 0.32677, 0.77426, 1.9685, 5.1580");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025011, 0.030048, 0.043141, 0.078171, 0.17487, 0.43772, 1.1406", \
                        "0.024956, 0.030053, 0.043120, 0.078163, 0.17489, 0.43772, 1.1407", \
                        "0.024997, 0.030063, 0.043152, 0.078169, 0.17487, 0.43771, 1.1407", \
                        "0.025078, 0.030115, 0.043154, 0.078179, 0.17489, 0.43770, 1.1407", \
                        "0.027512, 0.032564, 0.045388, 0.079576, 0.17515, 0.43772, 1.1405", \
                        "0.034213, 0.039099, 0.051464, 0.084037, 0.17781, 0.43855, 1.1405", \
                        "0.047436, 0.053037, 0.066007, 0.096603, 0.18284, 0.44020, 1.1419");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0092199, 0.010620, 0.014306, 0.024011, 0.049800, 0.11844, 0.29832", \
                        "0.0090991, 0.010497, 0.014182, 0.023896, 0.049691, 0.11833, 0.29822", \
                        "0.0088809, 0.010273, 0.013960, 0.023690, 0.049507, 0.11816, 0.29808", \
                        "0.0086427, 0.010029, 0.013708, 0.023445, 0.049290, 0.11797, 0.29796", \
                        "0.0084615, 0.0098400, 0.013508, 0.023243, 0.049105, 0.11784, 0.29801", \
                        "0.0083834, 0.0097568, 0.013415, 0.023133, 0.049004, 0.11779, 0.29843", \
                        "0.0084673, 0.0098378, 0.013484, 0.023192, 0.049052, 0.11791, 0.29943");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011935, 0.010587, 0.0069817, -0.0026591, -0.028411, -0.097183, -0.28086", \
                        "0.011817, 0.010470, 0.0068647, -0.0027761, -0.028528, -0.097303, -0.28098", \
                        "0.011686, 0.010342, 0.0067398, -0.0028980, -0.028649, -0.097425, -0.28110", \
                        "0.011551, 0.010214, 0.0066241, -0.0030005, -0.028743, -0.097513, -0.28119", \
                        "0.011431, 0.010100, 0.0065234, -0.0030794, -0.028804, -0.097567, -0.28124", \
                        "0.011364, 0.010033, 0.0064677, -0.0031159, -0.028821, -0.097569, -0.28123", \
                        "0.011442, 0.010113, 0.0065431, -0.0030301, -0.028713, -0.097444, -0.28109");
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
                    values ("0.10885, 0.12695, 0.17436, 0.29918, 0.63067, 1.5149, 3.8757", \
                        "0.11359, 0.13167, 0.17907, 0.30400, 0.63553, 1.5198, 3.8805", \
                        "0.12460, 0.14255, 0.19005, 0.31516, 0.64696, 1.5313, 3.8921", \
                        "0.14528, 0.16322, 0.21063, 0.33584, 0.66793, 1.5525, 3.9135", \
                        "0.17462, 0.19253, 0.23986, 0.36513, 0.69745, 1.5823, 3.9434", \
                        "0.21122, 0.22914, 0.27632, 0.40150, 0.73395, 1.6191, 3.9805", \
                        "0.24132, 0.25958, 0.30690, 0.43186, 0.76419, 1.6496, 4.0112");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080873, 0.086006, 0.098408, 0.12829, 0.20410, 0.40466, 0.93941", \
                        "0.086816, 0.091942, 0.10436, 0.13424, 0.21004, 0.41060, 0.94540", \
                        "0.10147, 0.10660, 0.11902, 0.14891, 0.22473, 0.42528, 0.96008", \
                        "0.13629, 0.14146, 0.15392, 0.18386, 0.25972, 0.46028, 0.99509", \
                        "0.20781, 0.21333, 0.22641, 0.25703, 0.33301, 0.53353, 1.0683", \
                        "0.33330, 0.33970, 0.35433, 0.38674, 0.46393, 0.66505, 1.1997", \
                        "0.55081, 0.55916, 0.57776, 0.61531, 0.69519, 0.89638, 1.4318");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072266, 0.095828, 0.15877, 0.32627, 0.77369, 1.9683, 5.1581", \
                        "0.072272, 0.095861, 0.15878, 0.32625, 0.77368, 1.9683, 5.1581", \
                        "0.072257, 0.095854, 0.15863, 0.32644, 0.77376, 1.9683, 5.1580", \
                        "0.072281, 0.095853, 0.15861, 0.32643, 0.77380, 1.9682, 5.1581", \
                        "0.072498, 0.096075, 0.15884, 0.32644, 0.77382, 1.9683, 5.1579", \
                        "0.073368, 0.096577, 0.15906, 0.32669, 0.77394, 1.9684, 5.1581", \
                        "0.077006, 0.099127, 0.16003, 0.32677, 0.77426, 1.9685, 5.1580");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025011, 0.030048, 0.043141, 0.078171, 0.17487, 0.43772, 1.1406", \
                        "0.024956, 0.030053, 0.043120, 0.078163, 0.17489, 0.43772, 1.1407", \
                        "0.024997, 0.030063, 0.043152, 0.078169, 0.17487, 0.43771, 1.1407", \
                        "0.025078, 0.030115, 0.043154, 0.078179, 0.17489, 0.43770, 1.1407", \
                        "0.027512, 0.032564, 0.045388, 0.079576, 0.17515, 0.43772, 1.1405", \
                        "0.034213, 0.039099, 0.051464, 0.084037, 0.17781, 0.43855, 1.1405", \
                        "0.047436, 0.053037, 0.066007, 0.096603, 0.18284, 0.44020, 1.1419");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066231, 0.084328, 0.13183, 0.25666, 0.58819, 1.4725, 3.8334", \
                        "0.070390, 0.088693, 0.13642, 0.26178, 0.59375, 1.4782, 3.8392", \
                        "0.082867, 0.10106, 0.14876, 0.27449, 0.60705, 1.4920, 3.8531", \
                        "0.11485, 0.13263, 0.18000, 0.30548, 0.63842, 1.5240, 3.8855", \
                        "0.18283, 0.20562, 0.25497, 0.37970, 0.71227, 1.5983, 3.9604", \
                        "0.29968, 0.33519, 0.41075, 0.55432, 0.88547, 1.7708, 4.1333", \
                        "0.50089, 0.55805, 0.67808, 0.90138, 1.2893, 2.1719, 4.5333");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019989, 0.024110, 0.034841, 0.063062, 0.13812, 0.33833, 0.87288", \
                        "0.024967, 0.029152, 0.039972, 0.068286, 0.14341, 0.34361, 0.87808", \
                        "0.035387, 0.040531, 0.051738, 0.080135, 0.15529, 0.35551, 0.89005", \
                        "0.049820, 0.057976, 0.075130, 0.10755, 0.18275, 0.38292, 0.91748", \
                        "0.067415, 0.080428, 0.10761, 0.15828, 0.24630, 0.44616, 0.98055", \
                        "0.082461, 0.10358, 0.14728, 0.22780, 0.36478, 0.59309, 1.1263", \
                        "0.073693, 0.10898, 0.18100, 0.31123, 0.52852, 0.87969, 1.4651");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072135, 0.095801, 0.15867, 0.32642, 0.77376, 1.9683, 5.1581", \
                        "0.072062, 0.095789, 0.15875, 0.32644, 0.77379, 1.9683, 5.1581", \
                        "0.071746, 0.095648, 0.15875, 0.32643, 0.77374, 1.9683, 5.1580", \
                        "0.075027, 0.096515, 0.15855, 0.32626, 0.77380, 1.9683, 5.1579", \
                        "0.10161, 0.11826, 0.16841, 0.32631, 0.77380, 1.9683, 5.1581", \
                        "0.15660, 0.17961, 0.23141, 0.35771, 0.77385, 1.9684, 5.1581", \
                        "0.25905, 0.29252, 0.36434, 0.50831, 0.84421, 1.9685, 5.1582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014864, 0.020025, 0.033863, 0.070769, 0.16934, 0.43248, 1.1355", \
                        "0.014972, 0.019999, 0.033836, 0.070759, 0.16933, 0.43247, 1.1354", \
                        "0.020006, 0.023798, 0.035404, 0.070752, 0.16932, 0.43251, 1.1355", \
                        "0.032496, 0.037503, 0.048983, 0.077022, 0.16934, 0.43256, 1.1355", \
                        "0.055323, 0.062801, 0.079150, 0.11131, 0.18524, 0.43258, 1.1354", \
                        "0.096739, 0.10819, 0.13215, 0.17931, 0.26510, 0.46409, 1.1355", \
                        "0.17444, 0.19193, 0.22924, 0.29930, 0.42523, 0.64552, 1.1909");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084523, 0.0098572, 0.013542, 0.023247, 0.049044, 0.11770, 0.29766", \
                        "0.0083112, 0.0097231, 0.013435, 0.023182, 0.049013, 0.11769, 0.29766", \
                        "0.0081858, 0.0095842, 0.013291, 0.023070, 0.048951, 0.11766, 0.29767", \
                        "0.0080977, 0.0094835, 0.013163, 0.022927, 0.048844, 0.11761, 0.29770", \
                        "0.0080484, 0.0094225, 0.013077, 0.022802, 0.048702, 0.11752, 0.29775", \
                        "0.0080665, 0.0094220, 0.013049, 0.022730, 0.048581, 0.11740, 0.29790", \
                        "0.0082176, 0.0095511, 0.013136, 0.022760, 0.048539, 0.11733, 0.29827");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00086422, -0.0021833, -0.0057586, -0.015380, -0.041129, -0.10992, -0.29361", \
                        "-0.00093758, -0.0022290, -0.0057672, -0.015356, -0.041087, -0.10987, -0.29356", \
                        "-0.0011016, -0.0023629, -0.0058463, -0.015380, -0.041075, -0.10984, -0.29353", \
                        "-0.0013297, -0.0025857, -0.0060266, -0.015481, -0.041113, -0.10984, -0.29351", \
                        "-0.0015323, -0.0028162, -0.0062777, -0.015684, -0.041222, -0.10988, -0.29353", \
                        "-0.0016100, -0.0029338, -0.0064686, -0.015931, -0.041418, -0.10999, -0.29357", \
                        "-0.0015075, -0.0028710, -0.0064835, -0.016071, -0.041645, -0.11016, -0.29366");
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
                    values ("0.066231, 0.084328, 0.13183, 0.25666, 0.58819, 1.4725, 3.8334", \
                        "0.070390, 0.088693, 0.13642, 0.26178, 0.59375, 1.4782, 3.8392", \
                        "0.082867, 0.10106, 0.14876, 0.27449, 0.60705, 1.4920, 3.8531", \
                        "0.11485, 0.13263, 0.18000, 0.30548, 0.63842, 1.5240, 3.8855", \
                        "0.18283, 0.20562, 0.25497, 0.37970, 0.71227, 1.5983, 3.9604", \
                        "0.29968, 0.33519, 0.41075, 0.55432, 0.88547, 1.7708, 4.1333", \
                        "0.50089, 0.55805, 0.67808, 0.90138, 1.2893, 2.1719, 4.5333");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019989, 0.024110, 0.034841, 0.063062, 0.13812, 0.33833, 0.87288", \
                        "0.024967, 0.029152, 0.039972, 0.068286, 0.14341, 0.34361, 0.87808", \
                        "0.035387, 0.040531, 0.051738, 0.080135, 0.15529, 0.35551, 0.89005", \
                        "0.049820, 0.057976, 0.075130, 0.10755, 0.18275, 0.38292, 0.91748", \
                        "0.067415, 0.080428, 0.10761, 0.15828, 0.24630, 0.44616, 0.98055", \
                        "0.082461, 0.10358, 0.14728, 0.22780, 0.36478, 0.59309, 1.1263", \
                        "0.073693, 0.10898, 0.18100, 0.31123, 0.52852, 0.87969, 1.4651");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072135, 0.095801, 0.15867, 0.32642, 0.77376, 1.9683, 5.1581", \
                        "0.072062, 0.095789, 0.15875, 0.32644, 0.77379, 1.9683, 5.1581", \
                        "0.071746, 0.095648, 0.15875, 0.32643, 0.77374, 1.9683, 5.1580", \
                        "0.075027, 0.096515, 0.15855, 0.32626, 0.77380, 1.9683, 5.1579", \
                        "0.10161, 0.11826, 0.16841, 0.32631, 0.77380, 1.9683, 5.1581", \
                        "0.15660, 0.17961, 0.23141, 0.35771, 0.77385, 1.9684, 5.1581", \
                        "0.25905, 0.29252, 0.36434, 0.50831, 0.84421, 1.9685, 5.1582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014864, 0.020025, 0.033863, 0.070769, 0.16934, 0.43248, 1.1355", \
                        "0.014972, 0.019999, 0.033836, 0.070759, 0.16933, 0.43247, 1.1354", \
                        "0.020006, 0.023798, 0.035404, 0.070752, 0.16932, 0.43251, 1.1355", \
                        "0.032496, 0.037503, 0.048983, 0.077022, 0.16934, 0.43256, 1.1355", \
                        "0.055323, 0.062801, 0.079150, 0.11131, 0.18524, 0.43258, 1.1354", \
                        "0.096739, 0.10819, 0.13215, 0.17931, 0.26510, 0.46409, 1.1355", \
                        "0.17444, 0.19193, 0.22924, 0.29930, 0.42523, 0.64552, 1.1909");
                }
            }
        }
    }
}
