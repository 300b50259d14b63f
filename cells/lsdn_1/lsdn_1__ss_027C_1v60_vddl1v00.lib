/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.0020325;
        leakage_power () {
            value : 0.0020022;
            when : "!A";
        }
        leakage_power () {
            value : 0.0020627;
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
            capacitance : 0.0017430;
            rise_capacitance : 0.0017430;
            fall_capacitance : 0.0017430;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.0035489;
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
                    values ("0.61006, 0.78129, 1.2367, 2.4546, 5.7114, 14.412, 37.649", \
                        "0.61470, 0.78697, 1.2434, 2.4615, 5.7180, 14.419, 37.655", \
                        "0.62481, 0.79871, 1.2573, 2.4766, 5.7330, 14.433, 37.670", \
                        "0.65232, 0.82710, 1.2880, 2.5096, 5.7664, 14.466, 37.703", \
                        "0.70868, 0.88383, 1.3463, 2.5707, 5.8292, 14.529, 37.765", \
                        "0.80318, 0.97807, 1.4409, 2.6670, 5.9287, 14.629, 37.864", \
                        "0.95140, 1.1275, 1.5910, 2.8176, 6.0812, 14.784, 38.020");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.4610, 1.5125, 1.6255, 1.8756, 2.4920, 4.1250, 8.4857", \
                        "1.4569, 1.5085, 1.6214, 1.8715, 2.4882, 4.1212, 8.4820", \
                        "1.4614, 1.5127, 1.6254, 1.8755, 2.4922, 4.1254, 8.4861", \
                        "1.4959, 1.5471, 1.6597, 1.9095, 2.5265, 4.1596, 8.5202", \
                        "1.6042, 1.6552, 1.7677, 2.0174, 2.6340, 4.2666, 8.6274", \
                        "1.8738, 1.9249, 2.0374, 2.2874, 2.9037, 4.5360, 8.8963", \
                        "2.5089, 2.5599, 2.6725, 2.9228, 3.5394, 5.1718, 9.5317");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60356, 0.83975, 1.4707, 3.1557, 7.6552, 19.671, 51.756", \
                        "0.60355, 0.83975, 1.4707, 3.1556, 7.6552, 19.671, 51.756", \
                        "0.60356, 0.83977, 1.4707, 3.1557, 7.6553, 19.671, 51.756", \
                        "0.60356, 0.83974, 1.4707, 3.1557, 7.6553, 19.671, 51.757", \
                        "0.60357, 0.83975, 1.4707, 3.1557, 7.6553, 19.671, 51.756", \
                        "0.60456, 0.83974, 1.4707, 3.1557, 7.6553, 19.671, 51.757", \
                        "0.61196, 0.84662, 1.4746, 3.1556, 7.6552, 19.671, 51.757");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23497, 0.27445, 0.37757, 0.66327, 1.4812, 3.7324, 9.7620", \
                        "0.23503, 0.27445, 0.37763, 0.66327, 1.4812, 3.7324, 9.7619", \
                        "0.23504, 0.27451, 0.37773, 0.66333, 1.4812, 3.7324, 9.7619", \
                        "0.23501, 0.27462, 0.37776, 0.66337, 1.4812, 3.7324, 9.7620", \
                        "0.23511, 0.27467, 0.37780, 0.66330, 1.4812, 3.7324, 9.7619", \
                        "0.23512, 0.27481, 0.37791, 0.66333, 1.4812, 3.7324, 9.7619", \
                        "0.23566, 0.27531, 0.37825, 0.66343, 1.4811, 3.7324, 9.7620");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0015890, 0.0020040, 0.0030885, 0.0060803, 0.014015, 0.027218, 0.091951", \
                        "0.0015836, 0.0020019, 0.0030896, 0.0060812, 0.014016, 0.027323, 0.091950", \
                        "0.0015702, 0.0019931, 0.0030882, 0.0060821, 0.014018, 0.027564, 0.091949", \
                        "0.0015534, 0.0019791, 0.0030831, 0.0060812, 0.014020, 0.028110, 0.091947", \
                        "0.0015315, 0.0019586, 0.0030721, 0.0060743, 0.014021, 0.029321, 0.091934", \
                        "0.0015051, 0.0019318, 0.0030544, 0.0060546, 0.014013, 0.031682, 0.091937", \
                        "0.0014711, 0.0018971, 0.0030251, 0.0043518, 0.013987, 0.034402, 0.091915");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0038899, 0.0034879, 0.0023923, -0.00057668, -0.0085404, -0.029865, -0.086654", \
                        "0.0038499, 0.0034472, 0.0023513, -0.00061774, -0.0085803, -0.029903, -0.086692", \
                        "0.0037972, 0.0033941, 0.0022970, -0.00067223, -0.0086333, -0.029954, -0.086744", \
                        "0.0037471, 0.0033429, 0.0022444, -0.00072405, -0.0086837, -0.030003, -0.086793", \
                        "0.0037095, 0.0033053, 0.0022081, -0.00076026, -0.0087210, -0.030039, -0.086829", \
                        "0.0036841, 0.0032796, 0.0021822, -0.00078407, -0.0087427, -0.030061, -0.086855", \
                        "0.0036630, 0.0032568, 0.0021593, -0.00080402, -0.0087576, -0.030072, -0.086869");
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
                    values ("0.61006, 0.78129, 1.2367, 2.4546, 5.7114, 14.412, 37.649", \
                        "0.61470, 0.78697, 1.2434, 2.4615, 5.7180, 14.419, 37.655", \
                        "0.62481, 0.79871, 1.2573, 2.4766, 5.7330, 14.433, 37.670", \
                        "0.65232, 0.82710, 1.2880, 2.5096, 5.7664, 14.466, 37.703", \
                        "0.70868, 0.88383, 1.3463, 2.5707, 5.8292, 14.529, 37.765", \
                        "0.80318, 0.97807, 1.4409, 2.6670, 5.9287, 14.629, 37.864", \
                        "0.95140, 1.1275, 1.5910, 2.8176, 6.0812, 14.784, 38.020");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.4610, 1.5125, 1.6255, 1.8756, 2.4920, 4.1250, 8.4857", \
                        "1.4569, 1.5085, 1.6214, 1.8715, 2.4882, 4.1212, 8.4820", \
                        "1.4614, 1.5127, 1.6254, 1.8755, 2.4922, 4.1254, 8.4861", \
                        "1.4959, 1.5471, 1.6597, 1.9095, 2.5265, 4.1596, 8.5202", \
                        "1.6042, 1.6552, 1.7677, 2.0174, 2.6340, 4.2666, 8.6274", \
                        "1.8738, 1.9249, 2.0374, 2.2874, 2.9037, 4.5360, 8.8963", \
                        "2.5089, 2.5599, 2.6725, 2.9228, 3.5394, 5.1718, 9.5317");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60356, 0.83975, 1.4707, 3.1557, 7.6552, 19.671, 51.756", \
                        "0.60355, 0.83975, 1.4707, 3.1556, 7.6552, 19.671, 51.756", \
                        "0.60356, 0.83977, 1.4707, 3.1557, 7.6553, 19.671, 51.756", \
                        "0.60356, 0.83974, 1.4707, 3.1557, 7.6553, 19.671, 51.757", \
                        "0.60357, 0.83975, 1.4707, 3.1557, 7.6553, 19.671, 51.756", \
                        "0.60456, 0.83974, 1.4707, 3.1557, 7.6553, 19.671, 51.757", \
                        "0.61196, 0.84662, 1.4746, 3.1556, 7.6552, 19.671, 51.757");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23497, 0.27445, 0.37757, 0.66327, 1.4812, 3.7324, 9.7620", \
                        "0.23503, 0.27445, 0.37763, 0.66327, 1.4812, 3.7324, 9.7619", \
                        "0.23504, 0.27451, 0.37773, 0.66333, 1.4812, 3.7324, 9.7619", \
                        "0.23501, 0.27462, 0.37776, 0.66337, 1.4812, 3.7324, 9.7620", \
                        "0.23511, 0.27467, 0.37780, 0.66330, 1.4812, 3.7324, 9.7619", \
                        "0.23512, 0.27481, 0.37791, 0.66333, 1.4812, 3.7324, 9.7619", \
                        "0.23566, 0.27531, 0.37825, 0.66343, 1.4811, 3.7324, 9.7620");
                }
            }
        }
    }
}
