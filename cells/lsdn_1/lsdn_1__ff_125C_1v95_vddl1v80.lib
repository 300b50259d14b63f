/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v80") {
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
    operating_conditions ("ff_125C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.86125;
        leakage_power () {
            value : 1.5039;
            when : "!A";
        }
        leakage_power () {
            value : 0.21860;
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
            capacitance : 0.0022481;
            rise_capacitance : 0.0022472;
            fall_capacitance : 0.0022489;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15090;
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
                    values ("0.047373, 0.054240, 0.071087, 0.11393, 0.22650, 0.52643, 1.3269", \
                        "0.050648, 0.057479, 0.074309, 0.11719, 0.22989, 0.52977, 1.3302", \
                        "0.058168, 0.064895, 0.081612, 0.12451, 0.23740, 0.53737, 1.3379", \
                        "0.067277, 0.074297, 0.091261, 0.13430, 0.24723, 0.54727, 1.3478", \
                        "0.073208, 0.081042, 0.098676, 0.14169, 0.25492, 0.55510, 1.3556", \
                        "0.065417, 0.075048, 0.095468, 0.13992, 0.25323, 0.55376, 1.3543", \
                        "0.017477, 0.029284, 0.055088, 0.10639, 0.22327, 0.52618, 1.3271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059456, 0.065104, 0.077839, 0.10718, 0.18171, 0.37956, 0.90755", \
                        "0.063266, 0.068885, 0.081596, 0.11095, 0.18552, 0.38339, 0.91136", \
                        "0.073726, 0.079305, 0.091980, 0.12137, 0.19600, 0.39390, 0.92189", \
                        "0.096540, 0.10247, 0.11557, 0.14515, 0.21983, 0.41776, 0.94587", \
                        "0.13270, 0.13944, 0.15402, 0.18536, 0.26099, 0.45890, 0.98691", \
                        "0.19488, 0.20289, 0.21995, 0.25417, 0.33091, 0.52984, 1.0578", \
                        "0.31053, 0.32039, 0.34153, 0.38277, 0.46570, 0.66618, 1.1951");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020407, 0.028028, 0.049168, 0.10732, 0.26385, 0.68146, 1.7964", \
                        "0.020424, 0.028048, 0.049185, 0.10733, 0.26366, 0.68123, 1.7964", \
                        "0.020902, 0.028344, 0.049296, 0.10734, 0.26369, 0.68120, 1.7967", \
                        "0.023400, 0.030493, 0.050708, 0.10780, 0.26365, 0.68131, 1.7963", \
                        "0.028457, 0.035079, 0.053522, 0.10894, 0.26443, 0.68157, 1.7965", \
                        "0.037227, 0.044640, 0.062122, 0.11339, 0.26588, 0.68252, 1.7968", \
                        "0.051017, 0.060455, 0.081044, 0.12923, 0.27509, 0.68705, 1.7975");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016666, 0.021640, 0.034663, 0.070328, 0.16960, 0.43802, 1.1550", \
                        "0.016655, 0.021657, 0.034671, 0.070332, 0.16954, 0.43800, 1.1551", \
                        "0.016761, 0.021772, 0.034751, 0.070316, 0.16959, 0.43798, 1.1551", \
                        "0.019003, 0.023896, 0.036238, 0.070831, 0.16961, 0.43777, 1.1546", \
                        "0.023706, 0.028772, 0.041127, 0.074563, 0.17108, 0.43803, 1.1548", \
                        "0.030998, 0.036689, 0.049370, 0.081063, 0.17397, 0.43955, 1.1552", \
                        "0.044257, 0.050951, 0.065623, 0.097801, 0.18495, 0.44329, 1.1570");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0064850, 0.0079593, 0.011740, 0.021551, 0.047457, 0.11622, 0.29993", \
                        "0.0062435, 0.0077079, 0.011503, 0.021332, 0.047140, 0.11599, 0.29970", \
                        "0.0060219, 0.0074485, 0.011217, 0.021045, 0.046877, 0.11575, 0.29950", \
                        "0.0062080, 0.0075816, 0.011283, 0.021097, 0.047016, 0.11589, 0.29961", \
                        "0.0075564, 0.0088862, 0.012505, 0.022250, 0.048137, 0.11706, 0.30081", \
                        "0.011948, 0.013218, 0.016716, 0.026304, 0.052105, 0.12100, 0.30480", \
                        "0.023568, 0.024714, 0.028038, 0.037369, 0.062905, 0.13163, 0.31540");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012852, 0.011624, 0.0082162, -0.0012369, -0.026891, -0.095639, -0.27931", \
                        "0.012618, 0.011381, 0.0079643, -0.0014839, -0.027139, -0.095873, -0.27951", \
                        "0.012472, 0.011212, 0.0077832, -0.0016471, -0.027266, -0.095987, -0.27964", \
                        "0.012819, 0.011504, 0.0080292, -0.0014087, -0.026979, -0.095670, -0.27928", \
                        "0.014330, 0.012964, 0.0094000, -0.000097098, -0.025651, -0.094314, -0.27791", \
                        "0.018709, 0.017240, 0.013555, 0.0039314, -0.021691, -0.090331, -0.27390", \
                        "0.030111, 0.028507, 0.024552, 0.014670, -0.011135, -0.079840, -0.26343");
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
                    values ("0.047373, 0.054240, 0.071087, 0.11393, 0.22650, 0.52643, 1.3269", \
                        "0.050648, 0.057479, 0.074309, 0.11719, 0.22989, 0.52977, 1.3302", \
                        "0.058168, 0.064895, 0.081612, 0.12451, 0.23740, 0.53737, 1.3379", \
                        "0.067277, 0.074297, 0.091261, 0.13430, 0.24723, 0.54727, 1.3478", \
                        "0.073208, 0.081042, 0.098676, 0.14169, 0.25492, 0.55510, 1.3556", \
                        "0.065417, 0.075048, 0.095468, 0.13992, 0.25323, 0.55376, 1.3543", \
                        "0.017477, 0.029284, 0.055088, 0.10639, 0.22327, 0.52618, 1.3271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059456, 0.065104, 0.077839, 0.10718, 0.18171, 0.37956, 0.90755", \
                        "0.063266, 0.068885, 0.081596, 0.11095, 0.18552, 0.38339, 0.91136", \
                        "0.073726, 0.079305, 0.091980, 0.12137, 0.19600, 0.39390, 0.92189", \
                        "0.096540, 0.10247, 0.11557, 0.14515, 0.21983, 0.41776, 0.94587", \
                        "0.13270, 0.13944, 0.15402, 0.18536, 0.26099, 0.45890, 0.98691", \
                        "0.19488, 0.20289, 0.21995, 0.25417, 0.33091, 0.52984, 1.0578", \
                        "0.31053, 0.32039, 0.34153, 0.38277, 0.46570, 0.66618, 1.1951");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020407, 0.028028, 0.049168, 0.10732, 0.26385, 0.68146, 1.7964", \
                        "0.020424, 0.028048, 0.049185, 0.10733, 0.26366, 0.68123, 1.7964", \
                        "0.020902, 0.028344, 0.049296, 0.10734, 0.26369, 0.68120, 1.7967", \
                        "0.023400, 0.030493, 0.050708, 0.10780, 0.26365, 0.68131, 1.7963", \
                        "0.028457, 0.035079, 0.053522, 0.10894, 0.26443, 0.68157, 1.7965", \
                        "0.037227, 0.044640, 0.062122, 0.11339, 0.26588, 0.68252, 1.7968", \
                        "0.051017, 0.060455, 0.081044, 0.12923, 0.27509, 0.68705, 1.7975");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016666, 0.021640, 0.034663, 0.070328, 0.16960, 0.43802, 1.1550", \
                        "0.016655, 0.021657, 0.034671, 0.070332, 0.16954, 0.43800, 1.1551", \
                        "0.016761, 0.021772, 0.034751, 0.070316, 0.16959, 0.43798, 1.1551", \
                        "0.019003, 0.023896, 0.036238, 0.070831, 0.16961, 0.43777, 1.1546", \
                        "0.023706, 0.028772, 0.041127, 0.074563, 0.17108, 0.43803, 1.1548", \
                        "0.030998, 0.036689, 0.049370, 0.081063, 0.17397, 0.43955, 1.1552", \
                        "0.044257, 0.050951, 0.065623, 0.097801, 0.18495, 0.44329, 1.1570");
                }
            }
        }
    }
}
