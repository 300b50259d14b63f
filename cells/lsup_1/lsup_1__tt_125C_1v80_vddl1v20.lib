/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v20") {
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
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.25884;
        leakage_power () {
            value : 0.26378;
            when : "!A";
        }
        leakage_power () {
            value : 0.25389;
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
            capacitance : 0.0046509;
            rise_capacitance : 0.0046508;
            fall_capacitance : 0.0046510;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12969;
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
                    values ("0.082766, 0.091799, 0.11313, 0.16330, 0.28981, 0.62407, 1.5157", \
                        "0.089369, 0.098398, 0.11970, 0.16989, 0.29645, 0.63071, 1.5223", \
                        "0.10528, 0.11429, 0.13557, 0.18570, 0.31226, 0.64657, 1.5382", \
                        "0.14436, 0.15328, 0.17437, 0.22428, 0.35086, 0.68546, 1.5772", \
                        "0.23730, 0.24651, 0.26746, 0.31689, 0.44322, 0.77793, 1.6699", \
                        "0.43433, 0.44623, 0.46992, 0.51949, 0.64495, 0.97920, 1.8713", \
                        "0.85334, 0.86761, 0.89592, 0.94704, 1.0712, 1.4042, 2.2958");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34721, 0.35546, 0.37302, 0.40784, 0.47778, 0.63852, 1.0565", \
                        "0.35093, 0.35915, 0.37676, 0.41156, 0.48149, 0.64223, 1.0602", \
                        "0.36270, 0.37088, 0.38847, 0.42327, 0.49320, 0.65388, 1.0718", \
                        "0.39568, 0.40389, 0.42145, 0.45622, 0.52614, 0.68684, 1.1048", \
                        "0.47847, 0.48671, 0.50424, 0.53898, 0.60882, 0.76952, 1.1876", \
                        "0.65990, 0.66811, 0.68565, 0.72040, 0.79028, 0.95098, 1.3690", \
                        "0.97116, 0.97937, 0.99693, 1.0318, 1.1018, 1.2628, 1.6807");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032594, 0.041615, 0.065536, 0.13009, 0.30895, 0.79361, 2.0892", \
                        "0.032594, 0.041599, 0.065540, 0.13011, 0.30913, 0.79357, 2.0889", \
                        "0.032618, 0.041626, 0.065579, 0.13013, 0.30889, 0.79363, 2.0891", \
                        "0.032747, 0.041734, 0.065617, 0.13020, 0.30908, 0.79336, 2.0893", \
                        "0.036846, 0.044918, 0.066769, 0.13036, 0.30897, 0.79336, 2.0893", \
                        "0.050147, 0.057841, 0.075999, 0.13302, 0.30939, 0.79357, 2.0894", \
                        "0.064121, 0.072898, 0.089299, 0.13889, 0.30982, 0.79412, 2.0891");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031233, 0.036939, 0.049812, 0.078755, 0.15060, 0.35028, 0.90696", \
                        "0.031236, 0.036910, 0.049816, 0.078741, 0.15060, 0.35041, 0.90699", \
                        "0.031229, 0.036919, 0.049759, 0.078743, 0.15066, 0.35043, 0.90684", \
                        "0.031196, 0.036909, 0.049802, 0.078815, 0.15067, 0.35043, 0.90666", \
                        "0.031231, 0.036924, 0.049820, 0.078821, 0.15065, 0.35043, 0.90683", \
                        "0.031234, 0.036919, 0.049837, 0.078798, 0.15060, 0.35041, 0.90696", \
                        "0.031352, 0.037055, 0.049993, 0.079026, 0.15101, 0.35081, 0.90694");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028968, 0.030348, 0.034077, 0.043953, 0.069885, 0.13880, 0.32257", \
                        "0.028921, 0.030283, 0.034026, 0.043894, 0.069836, 0.13875, 0.32253", \
                        "0.029045, 0.030414, 0.034131, 0.043988, 0.069939, 0.13888, 0.32262", \
                        "0.030001, 0.031359, 0.035041, 0.044850, 0.070808, 0.13978, 0.32355", \
                        "0.034143, 0.035453, 0.039050, 0.048762, 0.074685, 0.14370, 0.32753", \
                        "0.044620, 0.045838, 0.049278, 0.058783, 0.084541, 0.15348, 0.33736", \
                        "0.066183, 0.067316, 0.070615, 0.079881, 0.10531, 0.17396, 0.35778");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041439, 0.040084, 0.036558, 0.027118, 0.0015797, -0.067131, -0.25081", \
                        "0.040905, 0.039557, 0.036023, 0.026586, 0.0010364, -0.067663, -0.25135", \
                        "0.040213, 0.038859, 0.035327, 0.025887, 0.00032935, -0.068368, -0.25205", \
                        "0.039566, 0.038208, 0.034676, 0.025236, -0.00032738, -0.069034, -0.25270", \
                        "0.039118, 0.037764, 0.034229, 0.024779, -0.00079249, -0.069487, -0.25315", \
                        "0.040531, 0.039196, 0.035636, 0.026183, 0.00062149, -0.068066, -0.25174", \
                        "0.044257, 0.042895, 0.039328, 0.029879, 0.0043234, -0.064360, -0.24800");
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
                    values ("0.082766, 0.091799, 0.11313, 0.16330, 0.28981, 0.62407, 1.5157", \
                        "0.089369, 0.098398, 0.11970, 0.16989, 0.29645, 0.63071, 1.5223", \
                        "0.10528, 0.11429, 0.13557, 0.18570, 0.31226, 0.64657, 1.5382", \
                        "0.14436, 0.15328, 0.17437, 0.22428, 0.35086, 0.68546, 1.5772", \
                        "0.23730, 0.24651, 0.26746, 0.31689, 0.44322, 0.77793, 1.6699", \
                        "0.43433, 0.44623, 0.46992, 0.51949, 0.64495, 0.97920, 1.8713", \
                        "0.85334, 0.86761, 0.89592, 0.94704, 1.0712, 1.4042, 2.2958");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34721, 0.35546, 0.37302, 0.40784, 0.47778, 0.63852, 1.0565", \
                        "0.35093, 0.35915, 0.37676, 0.41156, 0.48149, 0.64223, 1.0602", \
                        "0.36270, 0.37088, 0.38847, 0.42327, 0.49320, 0.65388, 1.0718", \
                        "0.39568, 0.40389, 0.42145, 0.45622, 0.52614, 0.68684, 1.1048", \
                        "0.47847, 0.48671, 0.50424, 0.53898, 0.60882, 0.76952, 1.1876", \
                        "0.65990, 0.66811, 0.68565, 0.72040, 0.79028, 0.95098, 1.3690", \
                        "0.97116, 0.97937, 0.99693, 1.0318, 1.1018, 1.2628, 1.6807");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032594, 0.041615, 0.065536, 0.13009, 0.30895, 0.79361, 2.0892", \
                        "0.032594, 0.041599, 0.065540, 0.13011, 0.30913, 0.79357, 2.0889", \
                        "0.032618, 0.041626, 0.065579, 0.13013, 0.30889, 0.79363, 2.0891", \
                        "0.032747, 0.041734, 0.065617, 0.13020, 0.30908, 0.79336, 2.0893", \
                        "0.036846, 0.044918, 0.066769, 0.13036, 0.30897, 0.79336, 2.0893", \
                        "0.050147, 0.057841, 0.075999, 0.13302, 0.30939, 0.79357, 2.0894", \
                        "0.064121, 0.072898, 0.089299, 0.13889, 0.30982, 0.79412, 2.0891");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031233, 0.036939, 0.049812, 0.078755, 0.15060, 0.35028, 0.90696", \
                        "0.031236, 0.036910, 0.049816, 0.078741, 0.15060, 0.35041, 0.90699", \
                        "0.031229, 0.036919, 0.049759, 0.078743, 0.15066, 0.35043, 0.90684", \
                        "0.031196, 0.036909, 0.049802, 0.078815, 0.15067, 0.35043, 0.90666", \
                        "0.031231, 0.036924, 0.049820, 0.078821, 0.15065, 0.35043, 0.90683", \
                        "0.031234, 0.036919, 0.049837, 0.078798, 0.15060, 0.35041, 0.90696", \
                        "0.031352, 0.037055, 0.049993, 0.079026, 0.15101, 0.35081, 0.90694");
                }
            }
        }
    }
}
