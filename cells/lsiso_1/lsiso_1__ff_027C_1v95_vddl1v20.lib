/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v20") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v20";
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
        cell_leakage_power : 0.037999;
        leakage_power () {
            value : 0.039536;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.038966;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.036815;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.036678;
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
            capacitance : 0.0046958;
            rise_capacitance : 0.0046958;
            fall_capacitance : 0.0046958;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023723;
            rise_capacitance : 0.0023683;
            fall_capacitance : 0.0023762;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.070141;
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
                    values ("0.095686, 0.10834, 0.14078, 0.22542, 0.44730, 1.0361, 2.6061", \
                        "0.10243, 0.11508, 0.14750, 0.23212, 0.45408, 1.0429, 2.6129", \
                        "0.11844, 0.13109, 0.16340, 0.24799, 0.46999, 1.0589, 2.6291", \
                        "0.15763, 0.17006, 0.20201, 0.28620, 0.50838, 1.0977, 2.6681", \
                        "0.24919, 0.26127, 0.29255, 0.37582, 0.59743, 1.1870, 2.7578", \
                        "0.44284, 0.45519, 0.48585, 0.56764, 0.78758, 1.3763, 2.9473", \
                        "0.84588, 0.85913, 0.88982, 0.97007, 1.1877, 1.7741, 3.3440");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30661, 0.31233, 0.32507, 0.35102, 0.40422, 0.52725, 0.84671", \
                        "0.31112, 0.31685, 0.32960, 0.35555, 0.40877, 0.53181, 0.85126", \
                        "0.32469, 0.33043, 0.34316, 0.36909, 0.42231, 0.54537, 0.86492", \
                        "0.36108, 0.36678, 0.37949, 0.40542, 0.45863, 0.58169, 0.90122", \
                        "0.45078, 0.45647, 0.46917, 0.49506, 0.54820, 0.67122, 0.99067", \
                        "0.65869, 0.66442, 0.67709, 0.70299, 0.75618, 0.87913, 1.1987", \
                        "1.0583, 1.0641, 1.0768, 1.1027, 1.1561, 1.2793, 1.5989");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061288, 0.077011, 0.12004, 0.23699, 0.55099, 1.3899, 3.6302", \
                        "0.061339, 0.076987, 0.12002, 0.23683, 0.55087, 1.3899, 3.6302", \
                        "0.061335, 0.077023, 0.11993, 0.23703, 0.55101, 1.3899, 3.6302", \
                        "0.061346, 0.077053, 0.12005, 0.23702, 0.55102, 1.3899, 3.6303", \
                        "0.063243, 0.078069, 0.12033, 0.23683, 0.55093, 1.3898, 3.6303", \
                        "0.070784, 0.083906, 0.12249, 0.23750, 0.55109, 1.3899, 3.6303", \
                        "0.079437, 0.091339, 0.12714, 0.23801, 0.55150, 1.3901, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028265, 0.032312, 0.041937, 0.064495, 0.12126, 0.27781, 0.71256", \
                        "0.028264, 0.032315, 0.041938, 0.064511, 0.12126, 0.27781, 0.71255", \
                        "0.028266, 0.032309, 0.041948, 0.064521, 0.12126, 0.27774, 0.71276", \
                        "0.028260, 0.032310, 0.041979, 0.064534, 0.12127, 0.27762, 0.71254", \
                        "0.028262, 0.032311, 0.041954, 0.064554, 0.12126, 0.27764, 0.71280", \
                        "0.028259, 0.032303, 0.041963, 0.064538, 0.12118, 0.27764, 0.71276", \
                        "0.028349, 0.032419, 0.042077, 0.064670, 0.12146, 0.27804, 0.71237");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031242, 0.032891, 0.037283, 0.048849, 0.079321, 0.16017, 0.37520", \
                        "0.031224, 0.032872, 0.037263, 0.048832, 0.079307, 0.16016, 0.37519", \
                        "0.031518, 0.033162, 0.037534, 0.049091, 0.079586, 0.16046, 0.37549", \
                        "0.033208, 0.034826, 0.039148, 0.050651, 0.081165, 0.16209, 0.37718", \
                        "0.039080, 0.040649, 0.044871, 0.056261, 0.086694, 0.16767, 0.38284", \
                        "0.052059, 0.053578, 0.057674, 0.068852, 0.099057, 0.17994, 0.39519", \
                        "0.077614, 0.079077, 0.083087, 0.094051, 0.12390, 0.20446, 0.41967");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044340, 0.042810, 0.038748, 0.027692, -0.0023626, -0.083050, -0.29863", \
                        "0.043797, 0.042272, 0.038207, 0.027146, -0.0029103, -0.083588, -0.29917", \
                        "0.043140, 0.041615, 0.037552, 0.026478, -0.0035796, -0.084252, -0.29983", \
                        "0.042569, 0.041040, 0.036962, 0.025888, -0.0041667, -0.084835, -0.30041", \
                        "0.042162, 0.040623, 0.036552, 0.025468, -0.0045983, -0.085275, -0.30085", \
                        "0.043780, 0.042249, 0.038162, 0.027081, -0.0029729, -0.083635, -0.29921", \
                        "0.049154, 0.047641, 0.043541, 0.032456, 0.0024266, -0.078217, -0.29377");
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
                    values ("0.095686, 0.10834, 0.14078, 0.22542, 0.44730, 1.0361, 2.6061", \
                        "0.10243, 0.11508, 0.14750, 0.23212, 0.45408, 1.0429, 2.6129", \
                        "0.11844, 0.13109, 0.16340, 0.24799, 0.46999, 1.0589, 2.6291", \
                        "0.15763, 0.17006, 0.20201, 0.28620, 0.50838, 1.0977, 2.6681", \
                        "0.24919, 0.26127, 0.29255, 0.37582, 0.59743, 1.1870, 2.7578", \
                        "0.44284, 0.45519, 0.48585, 0.56764, 0.78758, 1.3763, 2.9473", \
                        "0.84588, 0.85913, 0.88982, 0.97007, 1.1877, 1.7741, 3.3440");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30661, 0.31233, 0.32507, 0.35102, 0.40422, 0.52725, 0.84671", \
                        "0.31112, 0.31685, 0.32960, 0.35555, 0.40877, 0.53181, 0.85126", \
                        "0.32469, 0.33043, 0.34316, 0.36909, 0.42231, 0.54537, 0.86492", \
                        "0.36108, 0.36678, 0.37949, 0.40542, 0.45863, 0.58169, 0.90122", \
                        "0.45078, 0.45647, 0.46917, 0.49506, 0.54820, 0.67122, 0.99067", \
                        "0.65869, 0.66442, 0.67709, 0.70299, 0.75618, 0.87913, 1.1987", \
                        "1.0583, 1.0641, 1.0768, 1.1027, 1.1561, 1.2793, 1.5989");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061288, 0.077011, 0.12004, 0.23699, 0.55099, 1.3899, 3.6302", \
                        "0.061339, 0.076987, 0.12002, 0.23683, 0.55087, 1.3899, 3.6302", \
                        "0.061335, 0.077023, 0.11993, 0.23703, 0.55101, 1.3899, 3.6302", \
                        "0.061346, 0.077053, 0.12005, 0.23702, 0.55102, 1.3899, 3.6303", \
                        "0.063243, 0.078069, 0.12033, 0.23683, 0.55093, 1.3898, 3.6303", \
                        "0.070784, 0.083906, 0.12249, 0.23750, 0.55109, 1.3899, 3.6303", \
                        "0.079437, 0.091339, 0.12714, 0.23801, 0.55150, 1.3901, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028265, 0.032312, 0.041937, 0.064495, 0.12126, 0.27781, 0.71256", \
                        "0.028264, 0.032315, 0.041938, 0.064511, 0.12126, 0.27781, 0.71255", \
                        "0.028266, 0.032309, 0.041948, 0.064521, 0.12126, 0.27774, 0.71276", \
                        "0.028260, 0.032310, 0.041979, 0.064534, 0.12127, 0.27762, 0.71254", \
                        "0.028262, 0.032311, 0.041954, 0.064554, 0.12126, 0.27764, 0.71280", \
                        "0.028259, 0.032303, 0.041963, 0.064538, 0.12118, 0.27764, 0.71276", \
                        "0.028349, 0.032419, 0.042077, 0.064670, 0.12146, 0.27804, 0.71237");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063546, 0.076027, 0.10817, 0.19184, 0.41274, 1.0009, 2.5707", \
                        "0.066977, 0.079330, 0.11157, 0.19575, 0.41715, 1.0056, 2.5756", \
                        "0.075873, 0.087968, 0.11998, 0.20418, 0.42614, 1.0151, 2.5853", \
                        "0.094540, 0.10770, 0.13961, 0.22344, 0.44547, 1.0351, 2.6059", \
                        "0.12535, 0.14211, 0.18138, 0.26978, 0.49132, 1.0810, 2.6523", \
                        "0.18857, 0.20932, 0.25855, 0.36731, 0.60202, 1.1900, 2.7605", \
                        "0.31962, 0.34596, 0.40800, 0.54555, 0.83508, 1.4498, 3.0156");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016349, 0.019121, 0.026083, 0.043624, 0.089149, 0.20974, 0.53093", \
                        "0.020687, 0.023289, 0.030113, 0.047629, 0.093163, 0.21377, 0.53495", \
                        "0.027837, 0.031499, 0.039683, 0.057234, 0.10268, 0.22325, 0.54441", \
                        "0.034510, 0.039974, 0.052311, 0.077268, 0.12508, 0.24533, 0.56638", \
                        "0.035710, 0.043771, 0.062114, 0.099809, 0.16974, 0.29689, 0.61722", \
                        "0.017847, 0.029653, 0.056819, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053160, -0.035941, 0.0040474, 0.087265, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058034, 0.074681, 0.11895, 0.23671, 0.55098, 1.3899, 3.6302", \
                        "0.058009, 0.074658, 0.11893, 0.23677, 0.55097, 1.3898, 3.6302", \
                        "0.058137, 0.074642, 0.11893, 0.23678, 0.55092, 1.3899, 3.6302", \
                        "0.065781, 0.080197, 0.12096, 0.23677, 0.55094, 1.3898, 3.6303", \
                        "0.089523, 0.10419, 0.14106, 0.24550, 0.55083, 1.3898, 3.6303", \
                        "0.12718, 0.14432, 0.18766, 0.29274, 0.57047, 1.3899, 3.6303", \
                        "0.19723, 0.21578, 0.26469, 0.38827, 0.67499, 1.4262, 3.6304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014075, 0.017451, 0.026206, 0.049392, 0.11137, 0.27685, 0.71760", \
                        "0.015143, 0.018031, 0.026197, 0.049354, 0.11140, 0.27679, 0.71779", \
                        "0.022068, 0.024714, 0.031130, 0.050954, 0.11135, 0.27656, 0.71765", \
                        "0.034779, 0.038544, 0.047274, 0.065817, 0.11640, 0.27663, 0.71764", \
                        "0.057225, 0.062746, 0.075407, 0.10147, 0.15218, 0.28682, 0.71768", \
                        "0.098491, 0.10688, 0.12539, 0.16304, 0.23442, 0.36787, 0.73457", \
                        "0.17761, 0.19079, 0.21873, 0.27372, 0.37608, 0.56282, 0.90695");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013830, 0.015513, 0.019895, 0.031345, 0.061669, 0.14243, 0.35743", \
                        "0.013596, 0.015268, 0.019669, 0.031189, 0.061590, 0.14239, 0.35742", \
                        "0.013426, 0.015070, 0.019430, 0.030958, 0.061441, 0.14232, 0.35739", \
                        "0.013305, 0.014929, 0.019249, 0.030716, 0.061211, 0.14218, 0.35734", \
                        "0.013615, 0.015168, 0.019370, 0.030690, 0.061041, 0.14200, 0.35726", \
                        "0.015922, 0.017274, 0.021108, 0.031912, 0.061674, 0.14217, 0.35730", \
                        "0.022767, 0.023807, 0.027018, 0.036856, 0.065332, 0.14435, 0.35839");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00046000, -0.0011192, -0.0053458, -0.016654, -0.046875, -0.12759, -0.34316", \
                        "0.00031019, -0.0012574, -0.0054655, -0.016754, -0.046961, -0.12767, -0.34324", \
                        "0.00016031, -0.0013986, -0.0055861, -0.016845, -0.047028, -0.12773, -0.34329", \
                        "0.00015926, -0.0014192, -0.0056259, -0.016887, -0.047059, -0.12775, -0.34331", \
                        "0.00082765, -0.00083458, -0.0051890, -0.016622, -0.046916, -0.12768, -0.34327", \
                        "0.0034009, 0.0016087, -0.0030575, -0.015037, -0.045945, -0.12715, -0.34301", \
                        "0.010594, 0.0086247, 0.0035314, -0.0093717, -0.041820, -0.12467, -0.34169");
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
                    values ("0.063546, 0.076027, 0.10817, 0.19184, 0.41274, 1.0009, 2.5707", \
                        "0.066977, 0.079330, 0.11157, 0.19575, 0.41715, 1.0056, 2.5756", \
                        "0.075873, 0.087968, 0.11998, 0.20418, 0.42614, 1.0151, 2.5853", \
                        "0.094540, 0.10770, 0.13961, 0.22344, 0.44547, 1.0351, 2.6059", \
                        "0.12535, 0.14211, 0.18138, 0.26978, 0.49132, 1.0810, 2.6523", \
                        "0.18857, 0.20932, 0.25855, 0.36731, 0.60202, 1.1900, 2.7605", \
                        "0.31962, 0.34596, 0.40800, 0.54555, 0.83508, 1.4498, 3.0156");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016349, 0.019121, 0.026083, 0.043624, 0.089149, 0.20974, 0.53093", \
                        "0.020687, 0.023289, 0.030113, 0.047629, 0.093163, 0.21377, 0.53495", \
                        "0.027837, 0.031499, 0.039683, 0.057234, 0.10268, 0.22325, 0.54441", \
                        "0.034510, 0.039974, 0.052311, 0.077268, 0.12508, 0.24533, 0.56638", \
                        "0.035710, 0.043771, 0.062114, 0.099809, 0.16974, 0.29689, 0.61722", \
                        "0.017847, 0.029653, 0.056819, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053160, -0.035941, 0.0040474, 0.087265, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058034, 0.074681, 0.11895, 0.23671, 0.55098, 1.3899, 3.6302", \
                        "0.058009, 0.074658, 0.11893, 0.23677, 0.55097, 1.3898, 3.6302", \
                        "0.058137, 0.074642, 0.11893, 0.23678, 0.55092, 1.3899, 3.6302", \
                        "0.065781, 0.080197, 0.12096, 0.23677, 0.55094, 1.3898, 3.6303", \
                        "0.089523, 0.10419, 0.14106, 0.24550, 0.55083, 1.3898, 3.6303", \
                        "0.12718, 0.14432, 0.18766, 0.29274, 0.57047, 1.3899, 3.6303", \
                        "0.19723, 0.21578, 0.26469, 0.38827, 0.67499, 1.4262, 3.6304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014075, 0.017451, 0.026206, 0.049392, 0.11137, 0.27685, 0.71760", \
                        "0.015143, 0.018031, 0.026197, 0.049354, 0.11140, 0.27679, 0.71779", \
                        "0.022068, 0.024714, 0.031130, 0.050954, 0.11135, 0.27656, 0.71765", \
                        "0.034779, 0.038544, 0.047274, 0.065817, 0.11640, 0.27663, 0.71764", \
                        "0.057225, 0.062746, 0.075407, 0.10147, 0.15218, 0.28682, 0.71768", \
                        "0.098491, 0.10688, 0.12539, 0.16304, 0.23442, 0.36787, 0.73457", \
                        "0.17761, 0.19079, 0.21873, 0.27372, 0.37608, 0.56282, 0.90695");
                }
            }
        }
    }
}
