/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.014951;
        leakage_power () {
            value : 0.029903;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.029903;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.018754;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.011148;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.011148;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018754;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000054123;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000054123;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0040779;
            rise_capacitance : 0.0040780;
            fall_capacitance : 0.0040778;
            max_transition : 0.87503;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0041955;
            rise_capacitance : 0.0041953;
            fall_capacitance : 0.0041957;
            max_transition : 0.87501;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0020352;
            rise_capacitance : 0.0020352;
            fall_capacitance : 0.0020352;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0020961;
            rise_capacitance : 0.0020953;
            fall_capacitance : 0.0020970;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.096174;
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
                    values ("0.010290, 0.013070, 0.021207, 0.044333, 0.10726, 0.27589, 0.72670", \
                        "0.012842, 0.015767, 0.022767, 0.043942, 0.10569, 0.27389, 0.72426", \
                        "0.015530, 0.019472, 0.028590, 0.048058, 0.10458, 0.27005, 0.71963", \
                        "0.017705, 0.022593, 0.034614, 0.060702, 0.11320, 0.26655, 0.71047", \
                        "0.019290, 0.024743, 0.038966, 0.072793, 0.14298, 0.28214, 0.69966", \
                        "0.020359, 0.026378, 0.041876, 0.080905, 0.17193, 0.35461, 0.72441", \
                        "0.021113, 0.027515, 0.044133, 0.086287, 0.19128, 0.42994, 0.89761");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096287, 0.011802, 0.017771, 0.034052, 0.077823, 0.19487, 0.50745", \
                        "0.013131, 0.015734, 0.021542, 0.037241, 0.080655, 0.19756, 0.51016", \
                        "0.017137, 0.020983, 0.029474, 0.046200, 0.087981, 0.20399, 0.51616", \
                        "0.021022, 0.026312, 0.038426, 0.063275, 0.10846, 0.22062, 0.53099", \
                        "0.023829, 0.030712, 0.046978, 0.081956, 0.14875, 0.26658, 0.56860", \
                        "0.024206, 0.032155, 0.052414, 0.098924, 0.19309, 0.36571, 0.67093", \
                        "0.023064, 0.030820, 0.052208, 0.10814, 0.23374, 0.47895, 0.91497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027244, 0.034256, 0.054383, 0.11214, 0.26799, 0.68495, 1.7981", \
                        "0.037955, 0.043977, 0.061638, 0.11466, 0.26825, 0.68485, 1.7982", \
                        "0.067605, 0.072054, 0.086220, 0.13214, 0.27301, 0.68495, 1.7980", \
                        "0.13867, 0.14348, 0.15445, 0.18988, 0.31189, 0.69267, 1.7979", \
                        "0.29763, 0.30324, 0.31765, 0.34945, 0.44296, 0.77532, 1.8083", \
                        "0.66476, 0.66969, 0.68387, 0.72324, 0.80907, 1.0662, 1.9767", \
                        "1.5136, 1.5182, 1.5306, 1.5670, 1.6717, 1.8960, 2.6170");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011476, 0.014393, 0.023039, 0.047830, 0.11421, 0.29144, 0.76503", \
                        "0.018363, 0.019835, 0.026070, 0.048130, 0.11419, 0.29151, 0.76502", \
                        "0.043599, 0.042704, 0.042645, 0.056382, 0.11482, 0.29152, 0.76495", \
                        "0.10997, 0.10690, 0.10159, 0.098164, 0.13308, 0.29207, 0.76511", \
                        "0.26926, 0.26524, 0.25516, 0.23727, 0.22699, 0.32810, 0.76540", \
                        "0.63753, 0.63333, 0.62228, 0.59451, 0.54599, 0.52855, 0.83118", \
                        "1.4867, 1.4824, 1.4711, 1.4414, 1.3674, 1.2484, 1.2469");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0045384, -0.0061250, -0.010365, -0.021688, -0.051924, -0.13266, -0.34825", \
                        "-0.0045392, -0.0061262, -0.010367, -0.021688, -0.051925, -0.13266, -0.34825", \
                        "-0.0045388, -0.0061270, -0.010367, -0.021689, -0.051924, -0.13266, -0.34825", \
                        "-0.0045394, -0.0061273, -0.010368, -0.021689, -0.051925, -0.13266, -0.34826", \
                        "-0.0045388, -0.0061266, -0.010367, -0.021690, -0.051925, -0.13266, -0.34825", \
                        "-0.0045395, -0.0061273, -0.010367, -0.021690, -0.051924, -0.13266, -0.34825", \
                        "-0.0045398, -0.0061276, -0.010367, -0.021690, -0.051924, -0.13266, -0.34825");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0026329, 0.0010470, -0.0031923, -0.014515, -0.044747, -0.12548, -0.34108", \
                        "0.0026377, 0.0010497, -0.0031935, -0.014513, -0.044747, -0.12548, -0.34108", \
                        "0.0026384, 0.0010500, -0.0031899, -0.014513, -0.044747, -0.12548, -0.34108", \
                        "0.0026383, 0.0010508, -0.0031892, -0.014512, -0.044747, -0.12548, -0.34108", \
                        "0.0026371, 0.0010505, -0.0031894, -0.014512, -0.044747, -0.12548, -0.34108", \
                        "0.0026385, 0.0010510, -0.0031900, -0.014512, -0.044747, -0.12548, -0.34108", \
                        "0.0026390, 0.0010512, -0.0031894, -0.014512, -0.044747, -0.12548, -0.34108");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010290, 0.013070, 0.021207, 0.044333, 0.10726, 0.27589, 0.72670", \
                        "0.012841, 0.015767, 0.022767, 0.043942, 0.10569, 0.27389, 0.72426", \
                        "0.015530, 0.019472, 0.028590, 0.048058, 0.10458, 0.27005, 0.71962", \
                        "0.017705, 0.022593, 0.034614, 0.060701, 0.11320, 0.26655, 0.71047", \
                        "0.019290, 0.024743, 0.038966, 0.072793, 0.14298, 0.28214, 0.69966", \
                        "0.020359, 0.026378, 0.041876, 0.080905, 0.17193, 0.35461, 0.72441", \
                        "0.021113, 0.027515, 0.044133, 0.086287, 0.19128, 0.42994, 0.89761");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096287, 0.011802, 0.017771, 0.034052, 0.077823, 0.19487, 0.50745", \
                        "0.013131, 0.015734, 0.021542, 0.037241, 0.080655, 0.19756, 0.51016", \
                        "0.017137, 0.020983, 0.029474, 0.046200, 0.087981, 0.20399, 0.51616", \
                        "0.021022, 0.026312, 0.038425, 0.063275, 0.10846, 0.22062, 0.53099", \
                        "0.023829, 0.030712, 0.046978, 0.081955, 0.14875, 0.26658, 0.56860", \
                        "0.024206, 0.032155, 0.052414, 0.098924, 0.19309, 0.36571, 0.67093", \
                        "0.023064, 0.030820, 0.052208, 0.10814, 0.23374, 0.47895, 0.91497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027242, 0.034256, 0.054383, 0.11214, 0.26799, 0.68495, 1.7981", \
                        "0.037954, 0.043977, 0.061638, 0.11466, 0.26825, 0.68485, 1.7982", \
                        "0.067605, 0.072053, 0.086220, 0.13214, 0.27301, 0.68495, 1.7980", \
                        "0.13867, 0.14348, 0.15445, 0.18987, 0.31189, 0.69267, 1.7979", \
                        "0.29763, 0.30324, 0.31765, 0.34945, 0.44296, 0.77531, 1.8083", \
                        "0.66476, 0.66969, 0.68387, 0.72324, 0.80907, 1.0662, 1.9767", \
                        "1.5136, 1.5182, 1.5306, 1.5670, 1.6717, 1.8960, 2.6170");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011476, 0.014393, 0.023039, 0.047824, 0.11421, 0.29144, 0.76503", \
                        "0.018360, 0.019833, 0.026070, 0.048130, 0.11419, 0.29151, 0.76502", \
                        "0.043590, 0.042699, 0.042642, 0.056382, 0.11482, 0.29152, 0.76495", \
                        "0.10997, 0.10690, 0.10158, 0.098161, 0.13308, 0.29207, 0.76511", \
                        "0.26925, 0.26523, 0.25516, 0.23727, 0.22699, 0.32810, 0.76540", \
                        "0.63753, 0.63333, 0.62227, 0.59450, 0.54598, 0.52855, 0.83118", \
                        "1.4867, 1.4824, 1.4711, 1.4414, 1.3674, 1.2484, 1.2469");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010290, 0.013070, 0.021207, 0.044333, 0.10726, 0.27589, 0.72670", \
                        "0.012842, 0.015767, 0.022767, 0.043941, 0.10569, 0.27389, 0.72426", \
                        "0.015530, 0.019472, 0.028590, 0.048058, 0.10458, 0.27005, 0.71963", \
                        "0.017705, 0.022593, 0.034613, 0.060702, 0.11320, 0.26655, 0.71047", \
                        "0.019289, 0.024741, 0.038965, 0.072793, 0.14298, 0.28212, 0.69966", \
                        "0.020359, 0.026377, 0.041876, 0.080905, 0.17193, 0.35460, 0.72441", \
                        "0.021113, 0.027515, 0.044132, 0.086287, 0.19128, 0.42994, 0.89761");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096277, 0.011801, 0.017770, 0.034052, 0.077822, 0.19487, 0.50745", \
                        "0.013130, 0.015733, 0.021541, 0.037239, 0.080654, 0.19756, 0.51016", \
                        "0.017134, 0.020983, 0.029472, 0.046199, 0.087980, 0.20399, 0.51616", \
                        "0.021021, 0.026312, 0.038426, 0.063275, 0.10846, 0.22061, 0.53099", \
                        "0.023829, 0.030710, 0.046978, 0.081956, 0.14875, 0.26658, 0.56860", \
                        "0.024206, 0.032155, 0.052414, 0.098924, 0.19309, 0.36571, 0.67093", \
                        "0.023064, 0.030819, 0.052207, 0.10814, 0.23374, 0.47895, 0.91497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027244, 0.034253, 0.054383, 0.11214, 0.26799, 0.68494, 1.7981", \
                        "0.037955, 0.043976, 0.061638, 0.11465, 0.26825, 0.68485, 1.7982", \
                        "0.067604, 0.072054, 0.086219, 0.13213, 0.27300, 0.68495, 1.7980", \
                        "0.13867, 0.14348, 0.15445, 0.18988, 0.31189, 0.69267, 1.7979", \
                        "0.29763, 0.30324, 0.31765, 0.34945, 0.44296, 0.77532, 1.8083", \
                        "0.66476, 0.66969, 0.68387, 0.72324, 0.80907, 1.0662, 1.9767", \
                        "1.5136, 1.5182, 1.5306, 1.5670, 1.6717, 1.8960, 2.6170");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011476, 0.014393, 0.023039, 0.047830, 0.11421, 0.29144, 0.76503", \
                        "0.018363, 0.019835, 0.026070, 0.048127, 0.11419, 0.29150, 0.76502", \
                        "0.043599, 0.042704, 0.042645, 0.056382, 0.11482, 0.29152, 0.76495", \
                        "0.10997, 0.10689, 0.10159, 0.098164, 0.13308, 0.29207, 0.76511", \
                        "0.26926, 0.26524, 0.25516, 0.23727, 0.22699, 0.32810, 0.76540", \
                        "0.63753, 0.63333, 0.62228, 0.59451, 0.54599, 0.52855, 0.83118", \
                        "1.4867, 1.4824, 1.4711, 1.4414, 1.3674, 1.2484, 1.2469");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010009, 0.012797, 0.020962, 0.044067, 0.10699, 0.27570, 0.72650", \
                        "0.012436, 0.015436, 0.022469, 0.043681, 0.10547, 0.27359, 0.72422", \
                        "0.015085, 0.019056, 0.028251, 0.047751, 0.10434, 0.26994, 0.71944", \
                        "0.017225, 0.022118, 0.034162, 0.060314, 0.11290, 0.26629, 0.71005", \
                        "0.018811, 0.024295, 0.038485, 0.072330, 0.14260, 0.28177, 0.69911", \
                        "0.019902, 0.025915, 0.041402, 0.080410, 0.17147, 0.35423, 0.72381", \
                        "0.020652, 0.027059, 0.043676, 0.085826, 0.19079, 0.42949, 0.89725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094113, 0.011583, 0.017551, 0.033826, 0.077585, 0.19464, 0.50724", \
                        "0.012893, 0.015514, 0.021325, 0.037019, 0.080413, 0.19728, 0.50988", \
                        "0.016863, 0.020722, 0.029249, 0.045978, 0.087735, 0.20380, 0.51605", \
                        "0.020704, 0.026014, 0.038163, 0.063034, 0.10824, 0.22040, 0.53080", \
                        "0.023419, 0.030321, 0.046632, 0.081676, 0.14850, 0.26636, 0.56832", \
                        "0.023757, 0.031712, 0.051992, 0.098575, 0.19280, 0.36547, 0.67067", \
                        "0.022603, 0.030367, 0.051755, 0.10771, 0.23339, 0.47868, 0.91474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027162, 0.034229, 0.054469, 0.11213, 0.26821, 0.68483, 1.7979", \
                        "0.037722, 0.043799, 0.061649, 0.11458, 0.26827, 0.68502, 1.7980", \
                        "0.067331, 0.071795, 0.085962, 0.13201, 0.27289, 0.68504, 1.7979", \
                        "0.13836, 0.14317, 0.15417, 0.18940, 0.31189, 0.69272, 1.7981", \
                        "0.29731, 0.30292, 0.31734, 0.34917, 0.44245, 0.77502, 1.8079", \
                        "0.66447, 0.66940, 0.68356, 0.72293, 0.80879, 1.0663, 1.9769", \
                        "1.5134, 1.5179, 1.5303, 1.5667, 1.6714, 1.8957, 2.6167");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011544, 0.014442, 0.023054, 0.047819, 0.11418, 0.29150, 0.76494", \
                        "0.018591, 0.019975, 0.026146, 0.048144, 0.11424, 0.29143, 0.76504", \
                        "0.043937, 0.043058, 0.042863, 0.056402, 0.11486, 0.29151, 0.76521", \
                        "0.11028, 0.10720, 0.10193, 0.098426, 0.13322, 0.29200, 0.76504", \
                        "0.26955, 0.26555, 0.25548, 0.23760, 0.22723, 0.32834, 0.76543", \
                        "0.63783, 0.63362, 0.62257, 0.59481, 0.54632, 0.52873, 0.83154", \
                        "1.4870, 1.4827, 1.4714, 1.4417, 1.3677, 1.2488, 1.2472");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0051185, -0.0067032, -0.010944, -0.022267, -0.052503, -0.13324, -0.34883", \
                        "-0.0051185, -0.0067051, -0.010946, -0.022267, -0.052505, -0.13324, -0.34883", \
                        "-0.0051182, -0.0067061, -0.010947, -0.022269, -0.052503, -0.13324, -0.34883", \
                        "-0.0051183, -0.0067072, -0.010947, -0.022269, -0.052504, -0.13324, -0.34883", \
                        "-0.0051185, -0.0067077, -0.010947, -0.022269, -0.052505, -0.13324, -0.34883", \
                        "-0.0051192, -0.0067074, -0.010947, -0.022270, -0.052504, -0.13324, -0.34883", \
                        "-0.0051199, -0.0067077, -0.010947, -0.022270, -0.052504, -0.13324, -0.34883");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0032158, 0.0016291, -0.0026143, -0.013937, -0.044168, -0.12491, -0.34050", \
                        "0.0032173, 0.0016284, -0.0026121, -0.013933, -0.044168, -0.12490, -0.34050", \
                        "0.0032171, 0.0016293, -0.0026108, -0.013933, -0.044168, -0.12490, -0.34050", \
                        "0.0032176, 0.0016300, -0.0026102, -0.013933, -0.044168, -0.12490, -0.34050", \
                        "0.0032171, 0.0016297, -0.0026103, -0.013933, -0.044167, -0.12490, -0.34050", \
                        "0.0032177, 0.0016302, -0.0026107, -0.013933, -0.044167, -0.12490, -0.34050", \
                        "0.0032183, 0.0016303, -0.0026102, -0.013933, -0.044168, -0.12490, -0.34050");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010009, 0.012797, 0.020962, 0.044067, 0.10699, 0.27570, 0.72650", \
                        "0.012436, 0.015436, 0.022469, 0.043681, 0.10547, 0.27359, 0.72422", \
                        "0.015085, 0.019056, 0.028251, 0.047751, 0.10434, 0.26994, 0.71944", \
                        "0.017225, 0.022118, 0.034162, 0.060314, 0.11290, 0.26629, 0.71005", \
                        "0.018811, 0.024295, 0.038485, 0.072330, 0.14260, 0.28177, 0.69911", \
                        "0.019902, 0.025915, 0.041402, 0.080410, 0.17147, 0.35423, 0.72381", \
                        "0.020652, 0.027059, 0.043676, 0.085826, 0.19079, 0.42949, 0.89725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094113, 0.011583, 0.017551, 0.033826, 0.077585, 0.19464, 0.50724", \
                        "0.012893, 0.015514, 0.021325, 0.037019, 0.080413, 0.19728, 0.50988", \
                        "0.016863, 0.020722, 0.029249, 0.045978, 0.087735, 0.20380, 0.51605", \
                        "0.020704, 0.026014, 0.038160, 0.063034, 0.10824, 0.22040, 0.53080", \
                        "0.023419, 0.030321, 0.046632, 0.081676, 0.14850, 0.26636, 0.56832", \
                        "0.023757, 0.031712, 0.051992, 0.098575, 0.19280, 0.36547, 0.67067", \
                        "0.022603, 0.030367, 0.051755, 0.10771, 0.23339, 0.47868, 0.91474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027161, 0.034229, 0.054469, 0.11213, 0.26821, 0.68483, 1.7979", \
                        "0.037721, 0.043799, 0.061649, 0.11458, 0.26827, 0.68502, 1.7980", \
                        "0.067331, 0.071795, 0.085962, 0.13201, 0.27289, 0.68504, 1.7979", \
                        "0.13836, 0.14317, 0.15417, 0.18940, 0.31189, 0.69272, 1.7981", \
                        "0.29731, 0.30292, 0.31734, 0.34917, 0.44245, 0.77502, 1.8079", \
                        "0.66447, 0.66940, 0.68356, 0.72293, 0.80879, 1.0663, 1.9769", \
                        "1.5134, 1.5179, 1.5303, 1.5667, 1.6714, 1.8957, 2.6167");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011543, 0.014442, 0.023054, 0.047819, 0.11418, 0.29150, 0.76493", \
                        "0.018588, 0.019975, 0.026142, 0.048132, 0.11424, 0.29143, 0.76504", \
                        "0.043932, 0.043046, 0.042863, 0.056401, 0.11486, 0.29151, 0.76521", \
                        "0.11028, 0.10720, 0.10192, 0.098423, 0.13322, 0.29200, 0.76504", \
                        "0.26955, 0.26554, 0.25548, 0.23760, 0.22723, 0.32834, 0.76543", \
                        "0.63782, 0.63362, 0.62257, 0.59481, 0.54631, 0.52873, 0.83154", \
                        "1.4870, 1.4827, 1.4714, 1.4417, 1.3677, 1.2488, 1.2472");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010009, 0.012797, 0.020962, 0.044067, 0.10699, 0.27570, 0.72650", \
                        "0.012436, 0.015436, 0.022469, 0.043681, 0.10547, 0.27359, 0.72422", \
                        "0.015085, 0.019056, 0.028251, 0.047751, 0.10434, 0.26994, 0.71944", \
                        "0.017224, 0.022118, 0.034162, 0.060313, 0.11290, 0.26629, 0.71005", \
                        "0.018811, 0.024294, 0.038485, 0.072330, 0.14260, 0.28177, 0.69911", \
                        "0.019902, 0.025914, 0.041402, 0.080410, 0.17147, 0.35423, 0.72380", \
                        "0.020651, 0.027059, 0.043675, 0.085826, 0.19079, 0.42949, 0.89725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094103, 0.011582, 0.017549, 0.033825, 0.077583, 0.19464, 0.50724", \
                        "0.012892, 0.015493, 0.021324, 0.037018, 0.080412, 0.19728, 0.50988", \
                        "0.016862, 0.020722, 0.029249, 0.045977, 0.087734, 0.20380, 0.51605", \
                        "0.020703, 0.026014, 0.038163, 0.063034, 0.10824, 0.22040, 0.53080", \
                        "0.023419, 0.030321, 0.046631, 0.081676, 0.14850, 0.26635, 0.56832", \
                        "0.023756, 0.031712, 0.051991, 0.098575, 0.19280, 0.36547, 0.67067", \
                        "0.022602, 0.030366, 0.051754, 0.10771, 0.23339, 0.47868, 0.91474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027162, 0.034227, 0.054468, 0.11213, 0.26821, 0.68482, 1.7979", \
                        "0.037722, 0.043798, 0.061648, 0.11458, 0.26827, 0.68502, 1.7980", \
                        "0.067330, 0.071794, 0.085961, 0.13201, 0.27289, 0.68504, 1.7979", \
                        "0.13836, 0.14317, 0.15417, 0.18940, 0.31189, 0.69272, 1.7981", \
                        "0.29731, 0.30292, 0.31734, 0.34917, 0.44245, 0.77502, 1.8079", \
                        "0.66446, 0.66940, 0.68356, 0.72293, 0.80879, 1.0663, 1.9769", \
                        "1.5134, 1.5179, 1.5303, 1.5667, 1.6714, 1.8957, 2.6167");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011544, 0.014442, 0.023054, 0.047818, 0.11418, 0.29150, 0.76494", \
                        "0.018591, 0.019968, 0.026146, 0.048144, 0.11424, 0.29143, 0.76504", \
                        "0.043937, 0.043058, 0.042863, 0.056402, 0.11486, 0.29151, 0.76521", \
                        "0.11028, 0.10720, 0.10193, 0.098426, 0.13322, 0.29200, 0.76504", \
                        "0.26955, 0.26555, 0.25548, 0.23760, 0.22723, 0.32833, 0.76543", \
                        "0.63783, 0.63362, 0.62257, 0.59481, 0.54632, 0.52873, 0.83154", \
                        "1.4870, 1.4827, 1.4714, 1.4417, 1.3677, 1.2488, 1.2472");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013907, 0.017156, 0.025950, 0.049604, 0.11287, 0.28171, 0.73242", \
                        "0.020308, 0.023107, 0.031258, 0.054384, 0.11733, 0.28609, 0.73682", \
                        "0.034222, 0.038375, 0.046220, 0.067094, 0.12848, 0.29651, 0.74701", \
                        "0.054562, 0.062504, 0.078197, 0.10243, 0.15786, 0.32203, 0.77097", \
                        "0.086151, 0.098538, 0.12513, 0.17281, 0.23888, 0.38887, 0.82923", \
                        "0.14414, 0.16108, 0.19908, 0.27581, 0.40409, 0.57196, 0.98014", \
                        "0.25877, 0.28173, 0.33393, 0.44165, 0.64646, 0.97046, 1.3908");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011053, 0.013374, 0.019537, 0.035971, 0.079831, 0.19691, 0.50949", \
                        "0.015397, 0.018063, 0.024188, 0.040478, 0.084227, 0.20127, 0.51393", \
                        "0.020129, 0.024576, 0.033922, 0.051416, 0.094702, 0.21140, 0.52391", \
                        "0.022838, 0.029699, 0.044468, 0.072348, 0.12003, 0.23556, 0.54734", \
                        "0.018466, 0.028743, 0.050899, 0.093868, 0.16904, 0.29380, 0.60275", \
                        "-0.0065852, 0.0086671, 0.041592, 0.10567, 0.22074, 0.41347, 0.73618", \
                        "-0.085010, -0.063107, -0.014798, 0.080108, 0.25153, 0.54668, 1.0291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023662, 0.031707, 0.053557, 0.11211, 0.26805, 0.68502, 1.7982", \
                        "0.027038, 0.034151, 0.054421, 0.11203, 0.26826, 0.68495, 1.7980", \
                        "0.037725, 0.044568, 0.062366, 0.11496, 0.26819, 0.68505, 1.7980", \
                        "0.055757, 0.065652, 0.086623, 0.13485, 0.27418, 0.68508, 1.7982", \
                        "0.082338, 0.096922, 0.12858, 0.18929, 0.31920, 0.69593, 1.7979", \
                        "0.12757, 0.14708, 0.19178, 0.28253, 0.44533, 0.79136, 1.8145", \
                        "0.21634, 0.24043, 0.29793, 0.42363, 0.66517, 1.0859, 2.0111");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010396, 0.013721, 0.022975, 0.047809, 0.11422, 0.29147, 0.76509", \
                        "0.013102, 0.015908, 0.023920, 0.047828, 0.11418, 0.29161, 0.76503", \
                        "0.019823, 0.023310, 0.030838, 0.051136, 0.11426, 0.29158, 0.76519", \
                        "0.031396, 0.036441, 0.047270, 0.068474, 0.12190, 0.29165, 0.76528", \
                        "0.052586, 0.059680, 0.075164, 0.10573, 0.16199, 0.30658, 0.76541", \
                        "0.093204, 0.10341, 0.12551, 0.16916, 0.25038, 0.39530, 0.79073", \
                        "0.17540, 0.18934, 0.22076, 0.28354, 0.39964, 0.60745, 0.98231");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0030680, -0.0046552, -0.0088952, -0.020215, -0.050454, -0.13119, -0.34678", \
                        "-0.0030661, -0.0046543, -0.0088968, -0.020217, -0.050452, -0.13119, -0.34678", \
                        "-0.0030687, -0.0046541, -0.0088965, -0.020219, -0.050452, -0.13119, -0.34678", \
                        "-0.0030660, -0.0046539, -0.0088941, -0.020219, -0.050452, -0.13119, -0.34678", \
                        "-0.0030638, -0.0046538, -0.0088947, -0.020216, -0.050452, -0.13119, -0.34678", \
                        "-0.0030645, -0.0046526, -0.0088935, -0.020216, -0.050452, -0.13119, -0.34678", \
                        "-0.0030644, -0.0046532, -0.0088938, -0.020216, -0.050451, -0.13119, -0.34678");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011913, -0.00039632, -0.0046376, -0.015965, -0.046194, -0.12693, -0.34252", \
                        "0.0011900, -0.00039659, -0.0046367, -0.015959, -0.046194, -0.12694, -0.34252", \
                        "0.0011922, -0.00039690, -0.0046387, -0.015959, -0.046197, -0.12693, -0.34252", \
                        "0.0011922, -0.00039770, -0.0046363, -0.015959, -0.046195, -0.12693, -0.34252", \
                        "0.0011910, -0.00039903, -0.0046369, -0.015960, -0.046194, -0.12693, -0.34252", \
                        "0.0011878, -0.00039809, -0.0046380, -0.015959, -0.046194, -0.12693, -0.34253", \
                        "0.0011895, -0.00039825, -0.0046381, -0.015959, -0.046194, -0.12693, -0.34252");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013907, 0.017156, 0.025950, 0.049604, 0.11287, 0.28171, 0.73242", \
                        "0.020308, 0.023107, 0.031258, 0.054384, 0.11733, 0.28609, 0.73682", \
                        "0.034222, 0.038375, 0.046220, 0.067094, 0.12848, 0.29651, 0.74701", \
                        "0.054562, 0.062504, 0.078197, 0.10243, 0.15786, 0.32203, 0.77097", \
                        "0.086151, 0.098538, 0.12513, 0.17281, 0.23888, 0.38887, 0.82923", \
                        "0.14414, 0.16108, 0.19908, 0.27581, 0.40409, 0.57196, 0.98014", \
                        "0.25877, 0.28173, 0.33393, 0.44165, 0.64646, 0.97046, 1.3908");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011053, 0.013374, 0.019537, 0.035971, 0.079831, 0.19691, 0.50949", \
                        "0.015397, 0.018063, 0.024188, 0.040478, 0.084227, 0.20127, 0.51393", \
                        "0.020129, 0.024576, 0.033922, 0.051416, 0.094702, 0.21140, 0.52391", \
                        "0.022838, 0.029699, 0.044468, 0.072348, 0.12003, 0.23556, 0.54734", \
                        "0.018466, 0.028743, 0.050899, 0.093868, 0.16904, 0.29380, 0.60275", \
                        "-0.0065852, 0.0086671, 0.041592, 0.10567, 0.22074, 0.41347, 0.73618", \
                        "-0.085010, -0.063107, -0.014798, 0.080108, 0.25153, 0.54668, 1.0291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023630, 0.031630, 0.053525, 0.11211, 0.26799, 0.68502, 1.7981", \
                        "0.027038, 0.034100, 0.054421, 0.11195, 0.26826, 0.68494, 1.7980", \
                        "0.037725, 0.044568, 0.062357, 0.11496, 0.26819, 0.68505, 1.7980", \
                        "0.055757, 0.065652, 0.086623, 0.13485, 0.27418, 0.68486, 1.7982", \
                        "0.082338, 0.096922, 0.12858, 0.18929, 0.31920, 0.69593, 1.7978", \
                        "0.12757, 0.14708, 0.19178, 0.28253, 0.44533, 0.79119, 1.8144", \
                        "0.21634, 0.24043, 0.29793, 0.42363, 0.66517, 1.0859, 2.0111");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010377, 0.013721, 0.022975, 0.047790, 0.11422, 0.29147, 0.76501", \
                        "0.013074, 0.015845, 0.023870, 0.047825, 0.11417, 0.29161, 0.76501", \
                        "0.019789, 0.023282, 0.030786, 0.051071, 0.11426, 0.29158, 0.76502", \
                        "0.031396, 0.036343, 0.047209, 0.068400, 0.12190, 0.29165, 0.76528", \
                        "0.052495, 0.059557, 0.075109, 0.10573, 0.16195, 0.30658, 0.76533", \
                        "0.093077, 0.10332, 0.12543, 0.16911, 0.25015, 0.39530, 0.79034", \
                        "0.17539, 0.18928, 0.22067, 0.28350, 0.39956, 0.60742, 0.98231");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013643, 0.016842, 0.025622, 0.049247, 0.11247, 0.28127, 0.73182", \
                        "0.020020, 0.022823, 0.030973, 0.054055, 0.11697, 0.28568, 0.73643", \
                        "0.033821, 0.038008, 0.045924, 0.066821, 0.12817, 0.29608, 0.74658", \
                        "0.053926, 0.061975, 0.077791, 0.10212, 0.15758, 0.32181, 0.77057", \
                        "0.085652, 0.097960, 0.12455, 0.17237, 0.23857, 0.38856, 0.82900", \
                        "0.14362, 0.16047, 0.19854, 0.27526, 0.40363, 0.57162, 0.97978", \
                        "0.25828, 0.28122, 0.33328, 0.44107, 0.64589, 0.97005, 1.3905");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010680, 0.012992, 0.019141, 0.035562, 0.079388, 0.19649, 0.50918", \
                        "0.014989, 0.017674, 0.023801, 0.040076, 0.083807, 0.20082, 0.51350", \
                        "0.019669, 0.024145, 0.033504, 0.051024, 0.094290, 0.21098, 0.52350", \
                        "0.022408, 0.029267, 0.044005, 0.071885, 0.11964, 0.23514, 0.54693", \
                        "0.018036, 0.028348, 0.050465, 0.093384, 0.16859, 0.29342, 0.60232", \
                        "-0.0070216, 0.0082537, 0.041173, 0.10524, 0.22024, 0.41282, 0.73575", \
                        "-0.085441, -0.063517, -0.015215, 0.079688, 0.25109, 0.54623, 1.0283");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023662, 0.031707, 0.053557, 0.11211, 0.26805, 0.68482, 1.7982", \
                        "0.027012, 0.034151, 0.054366, 0.11203, 0.26810, 0.68495, 1.7980", \
                        "0.037410, 0.044493, 0.062366, 0.11482, 0.26811, 0.68504, 1.7979", \
                        "0.055333, 0.065120, 0.086331, 0.13479, 0.27413, 0.68508, 1.7982", \
                        "0.082332, 0.096501, 0.12806, 0.18898, 0.31918, 0.69587, 1.7979", \
                        "0.12735, 0.14673, 0.19167, 0.28211, 0.44508, 0.79136, 1.8145", \
                        "0.21620, 0.24023, 0.29760, 0.42334, 0.66471, 1.0856, 2.0111");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010396, 0.013720, 0.022975, 0.047809, 0.11419, 0.29143, 0.76509", \
                        "0.013102, 0.015908, 0.023920, 0.047828, 0.11418, 0.29146, 0.76503", \
                        "0.019823, 0.023310, 0.030838, 0.051136, 0.11423, 0.29156, 0.76519", \
                        "0.031378, 0.036441, 0.047270, 0.068474, 0.12187, 0.29159, 0.76507", \
                        "0.052586, 0.059680, 0.075164, 0.10573, 0.16199, 0.30638, 0.76541", \
                        "0.093204, 0.10341, 0.12551, 0.16916, 0.25038, 0.39511, 0.79073", \
                        "0.17540, 0.18934, 0.22076, 0.28354, 0.39964, 0.60745, 0.98167");
                }
            }
        }
    }
}
