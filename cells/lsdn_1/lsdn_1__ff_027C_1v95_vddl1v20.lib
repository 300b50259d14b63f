/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v20") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0038942;
        leakage_power () {
            value : 0.0032662;
            when : "!A";
        }
        leakage_power () {
            value : 0.0045222;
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
            capacitance : 0.0018969;
            rise_capacitance : 0.0018979;
            fall_capacitance : 0.0018960;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.058937;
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
                    values ("0.070360, 0.085639, 0.12458, 0.22693, 0.49958, 1.2279, 3.1727", \
                        "0.074065, 0.089432, 0.12871, 0.23124, 0.50398, 1.2322, 3.1769", \
                        "0.082371, 0.097750, 0.13722, 0.24010, 0.51303, 1.2412, 3.1860", \
                        "0.092015, 0.10774, 0.14745, 0.25068, 0.52395, 1.2522, 3.1969", \
                        "0.095456, 0.11094, 0.15118, 0.25585, 0.52937, 1.2579, 3.2027", \
                        "0.075023, 0.090721, 0.13055, 0.23480, 0.51034, 1.2392, 3.1841", \
                        "-0.024490, -0.0076790, 0.032663, 0.13645, 0.41106, 1.1421, 3.0872");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14743, 0.15743, 0.17937, 0.22865, 0.35127, 0.67619, 1.5437", \
                        "0.15310, 0.16305, 0.18499, 0.23427, 0.35689, 0.68181, 1.5494", \
                        "0.17051, 0.18044, 0.20234, 0.25162, 0.37426, 0.69921, 1.5668", \
                        "0.21507, 0.22496, 0.24688, 0.29622, 0.41891, 0.74380, 1.6114", \
                        "0.32109, 0.33095, 0.35290, 0.40239, 0.52521, 0.85016, 1.7177", \
                        "0.56829, 0.57828, 0.60040, 0.65013, 0.77313, 1.0982, 1.9657", \
                        "1.0974, 1.1100, 1.1359, 1.1897, 1.3147, 1.6394, 2.5068");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045084, 0.065728, 0.12094, 0.26902, 0.66414, 1.7195, 4.5375", \
                        "0.045021, 0.065566, 0.12092, 0.26906, 0.66418, 1.7195, 4.5375", \
                        "0.045141, 0.065581, 0.12095, 0.26900, 0.66417, 1.7195, 4.5375", \
                        "0.046742, 0.067105, 0.12174, 0.26896, 0.66412, 1.7195, 4.5374", \
                        "0.047442, 0.067924, 0.12343, 0.27084, 0.66426, 1.7194, 4.5375", \
                        "0.050030, 0.069724, 0.12383, 0.27181, 0.66663, 1.7199, 4.5376", \
                        "0.059364, 0.076544, 0.12704, 0.27247, 0.66764, 1.7223, 4.5379");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031951, 0.040611, 0.062529, 0.12075, 0.28239, 0.72331, 1.9035", \
                        "0.031937, 0.040571, 0.062526, 0.12075, 0.28240, 0.72336, 1.9035", \
                        "0.031965, 0.040608, 0.062555, 0.12076, 0.28238, 0.72335, 1.9032", \
                        "0.031998, 0.040627, 0.062594, 0.12076, 0.28240, 0.72329, 1.9033", \
                        "0.032179, 0.040819, 0.062719, 0.12081, 0.28237, 0.72337, 1.9035", \
                        "0.033243, 0.041755, 0.063302, 0.12099, 0.28238, 0.72337, 1.9033", \
                        "0.046948, 0.055159, 0.075367, 0.12991, 0.28562, 0.72351, 1.9031");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0023858, 0.0030200, 0.0046463, 0.0089332, 0.020376, 0.050941, 0.13227", \
                        "0.0023389, 0.0029764, 0.0046168, 0.0089140, 0.020361, 0.050924, 0.13225", \
                        "0.0022641, 0.0029016, 0.0045555, 0.0088724, 0.020331, 0.050889, 0.13222", \
                        "0.0021615, 0.0027980, 0.0044564, 0.0087843, 0.020258, 0.050826, 0.13214", \
                        "0.0020349, 0.0026648, 0.0043161, 0.0086587, 0.020157, 0.050728, 0.13210", \
                        "0.0019090, 0.0025361, 0.0041788, 0.0085253, 0.020028, 0.050635, 0.13206", \
                        "0.0018153, 0.0024368, 0.0040771, 0.0084156, 0.019920, 0.050540, 0.13208");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061181, 0.0055742, 0.0040347, -0.00021872, -0.011666, -0.042243, -0.12389", \
                        "0.0059599, 0.0054164, 0.0038743, -0.00037890, -0.011829, -0.042382, -0.12406", \
                        "0.0058208, 0.0052731, 0.0037301, -0.00052084, -0.011951, -0.042544, -0.12423", \
                        "0.0057166, 0.0051684, 0.0036256, -0.00061680, -0.012057, -0.042651, -0.12427", \
                        "0.0056303, 0.0050714, 0.0035239, -0.00071608, -0.012137, -0.042706, -0.12435", \
                        "0.0055201, 0.0049569, 0.0034150, -0.00080162, -0.012203, -0.042755, -0.12440", \
                        "0.0054382, 0.0048703, 0.0033224, -0.00089020, -0.012273, -0.042809, -0.12444");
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
                    values ("0.070360, 0.085639, 0.12458, 0.22693, 0.49958, 1.2279, 3.1727", \
                        "0.074065, 0.089432, 0.12871, 0.23124, 0.50398, 1.2322, 3.1769", \
                        "0.082371, 0.097750, 0.13722, 0.24010, 0.51303, 1.2412, 3.1860", \
                        "0.092015, 0.10774, 0.14745, 0.25068, 0.52395, 1.2522, 3.1969", \
                        "0.095456, 0.11094, 0.15118, 0.25585, 0.52937, 1.2579, 3.2027", \
                        "0.075023, 0.090721, 0.13055, 0.23480, 0.51034, 1.2392, 3.1841", \
                        "-0.024490, -0.0076790, 0.032663, 0.13645, 0.41106, 1.1421, 3.0872");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14743, 0.15743, 0.17937, 0.22865, 0.35127, 0.67619, 1.5437", \
                        "0.15310, 0.16305, 0.18499, 0.23427, 0.35689, 0.68181, 1.5494", \
                        "0.17051, 0.18044, 0.20234, 0.25162, 0.37426, 0.69921, 1.5668", \
                        "0.21507, 0.22496, 0.24688, 0.29622, 0.41891, 0.74380, 1.6114", \
                        "0.32109, 0.33095, 0.35290, 0.40239, 0.52521, 0.85016, 1.7177", \
                        "0.56829, 0.57828, 0.60040, 0.65013, 0.77313, 1.0982, 1.9657", \
                        "1.0974, 1.1100, 1.1359, 1.1897, 1.3147, 1.6394, 2.5068");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045084, 0.065728, 0.12094, 0.26902, 0.66414, 1.7195, 4.5375", \
                        "0.045021, 0.065566, 0.12092, 0.26906, 0.66418, 1.7195, 4.5375", \
                        "0.045141, 0.065581, 0.12095, 0.26900, 0.66417, 1.7195, 4.5375", \
                        "0.046742, 0.067105, 0.12174, 0.26896, 0.66412, 1.7195, 4.5374", \
                        "0.047442, 0.067924, 0.12343, 0.27084, 0.66426, 1.7194, 4.5375", \
                        "0.050030, 0.069724, 0.12383, 0.27181, 0.66663, 1.7199, 4.5376", \
                        "0.059364, 0.076544, 0.12704, 0.27247, 0.66764, 1.7223, 4.5379");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031951, 0.040611, 0.062529, 0.12075, 0.28239, 0.72331, 1.9035", \
                        "0.031937, 0.040571, 0.062526, 0.12075, 0.28240, 0.72336, 1.9035", \
                        "0.031965, 0.040608, 0.062555, 0.12076, 0.28238, 0.72335, 1.9032", \
                        "0.031998, 0.040627, 0.062594, 0.12076, 0.28240, 0.72329, 1.9033", \
                        "0.032179, 0.040819, 0.062719, 0.12081, 0.28237, 0.72337, 1.9035", \
                        "0.033243, 0.041755, 0.063302, 0.12099, 0.28238, 0.72337, 1.9033", \
                        "0.046948, 0.055159, 0.075367, 0.12991, 0.28562, 0.72351, 1.9031");
                }
            }
        }
    }
}
