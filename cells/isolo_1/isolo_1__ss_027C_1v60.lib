/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ss_027C_1v60") {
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
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.0070936;
        leakage_power () {
            value : 0.0085760;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055903;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0081509;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0060570;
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
            capacitance : 0.0018499;
            rise_capacitance : 0.0018503;
            fall_capacitance : 0.0018495;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019083;
            rise_capacitance : 0.0019089;
            fall_capacitance : 0.0019077;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.032359;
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
                    values ("0.17583, 0.20362, 0.27657, 0.46898, 0.98061, 2.3458, 5.9911", \
                        "0.18147, 0.20922, 0.28227, 0.47473, 0.98637, 2.3515, 5.9967", \
                        "0.19441, 0.22218, 0.29520, 0.48793, 0.99971, 2.3649, 6.0101", \
                        "0.22484, 0.25254, 0.32559, 0.51863, 1.0309, 2.3963, 6.0416", \
                        "0.28299, 0.31056, 0.38352, 0.57663, 1.0893, 2.4552, 6.1006", \
                        "0.37750, 0.40511, 0.47801, 0.67118, 1.1841, 2.5503, 6.1961", \
                        "0.52585, 0.55351, 0.62640, 0.81932, 1.3325, 2.6991, 6.3451");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12769, 0.13578, 0.15565, 0.20453, 0.33049, 0.66456, 1.5552", \
                        "0.13414, 0.14223, 0.16209, 0.21098, 0.33693, 0.67096, 1.5617", \
                        "0.14976, 0.15786, 0.17772, 0.22661, 0.35256, 0.68661, 1.5773", \
                        "0.18704, 0.19518, 0.21508, 0.26399, 0.38994, 0.72401, 1.6147", \
                        "0.27364, 0.28182, 0.30187, 0.35090, 0.47691, 0.81098, 1.7017", \
                        "0.44337, 0.45234, 0.47367, 0.52418, 0.65077, 0.98475, 1.8754", \
                        "0.74688, 0.75750, 0.78172, 0.83548, 0.96374, 1.2991, 2.1893");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11038, 0.14597, 0.24047, 0.49284, 1.1662, 2.9644, 7.7659", \
                        "0.11049, 0.14588, 0.24059, 0.49286, 1.1663, 2.9644, 7.7659", \
                        "0.11049, 0.14596, 0.24039, 0.49284, 1.1663, 2.9644, 7.7659", \
                        "0.11049, 0.14593, 0.24060, 0.49278, 1.1663, 2.9644, 7.7660", \
                        "0.11075, 0.14593, 0.24064, 0.49287, 1.1663, 2.9645, 7.7659", \
                        "0.11125, 0.14643, 0.24096, 0.49299, 1.1663, 2.9645, 7.7660", \
                        "0.11355, 0.14797, 0.24171, 0.49359, 1.1667, 2.9644, 7.7660");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039765, 0.048160, 0.070190, 0.12981, 0.29355, 0.73579, 1.9174", \
                        "0.039705, 0.048149, 0.070209, 0.12976, 0.29359, 0.73589, 1.9175", \
                        "0.039759, 0.048146, 0.070247, 0.12977, 0.29359, 0.73589, 1.9176", \
                        "0.039768, 0.048175, 0.070184, 0.12978, 0.29360, 0.73589, 1.9172", \
                        "0.040113, 0.048523, 0.070374, 0.12987, 0.29358, 0.73589, 1.9175", \
                        "0.045309, 0.053649, 0.075160, 0.13325, 0.29458, 0.73583, 1.9176", \
                        "0.057782, 0.066029, 0.086436, 0.14118, 0.29867, 0.73784, 1.9176");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0074598, 0.0085618, 0.011462, 0.019119, 0.039470, 0.091594, 0.21028", \
                        "0.0073989, 0.0085010, 0.011404, 0.019064, 0.039415, 0.091548, 0.21027", \
                        "0.0072793, 0.0083797, 0.011283, 0.018953, 0.039313, 0.091471, 0.21029", \
                        "0.0070972, 0.0081950, 0.011099, 0.018782, 0.039161, 0.091383, 0.21040", \
                        "0.0069206, 0.0080109, 0.010913, 0.018601, 0.039001, 0.091386, 0.21098", \
                        "0.0068028, 0.0078870, 0.010779, 0.018465, 0.038881, 0.091646, 0.21283", \
                        "0.0067392, 0.0078229, 0.010708, 0.018380, 0.038806, 0.092260, 0.21732");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096208, 0.0085561, 0.0057085, -0.0019068, -0.022250, -0.076585, -0.22170", \
                        "0.0095603, 0.0084960, 0.0056476, -0.0019687, -0.022313, -0.076647, -0.22177", \
                        "0.0094735, 0.0084100, 0.0055618, -0.0020542, -0.022399, -0.076734, -0.22185", \
                        "0.0093698, 0.0083093, 0.0054685, -0.0021425, -0.022486, -0.076822, -0.22194", \
                        "0.0092526, 0.0081976, 0.0053683, -0.0022254, -0.022560, -0.076889, -0.22200", \
                        "0.0091471, 0.0080957, 0.0052763, -0.0023036, -0.022619, -0.076938, -0.22205", \
                        "0.0090750, 0.0080239, 0.0052072, -0.0023581, -0.022655, -0.076966, -0.22206");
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
                    values ("0.17583, 0.20362, 0.27657, 0.46898, 0.98061, 2.3458, 5.9911", \
                        "0.18147, 0.20922, 0.28227, 0.47473, 0.98637, 2.3515, 5.9967", \
                        "0.19441, 0.22218, 0.29520, 0.48793, 0.99971, 2.3649, 6.0101", \
                        "0.22484, 0.25254, 0.32559, 0.51863, 1.0309, 2.3963, 6.0416", \
                        "0.28299, 0.31056, 0.38352, 0.57663, 1.0893, 2.4552, 6.1006", \
                        "0.37750, 0.40511, 0.47801, 0.67118, 1.1841, 2.5503, 6.1961", \
                        "0.52585, 0.55351, 0.62640, 0.81932, 1.3325, 2.6991, 6.3451");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12769, 0.13578, 0.15565, 0.20453, 0.33049, 0.66456, 1.5552", \
                        "0.13414, 0.14223, 0.16209, 0.21098, 0.33693, 0.67096, 1.5617", \
                        "0.14976, 0.15786, 0.17772, 0.22661, 0.35256, 0.68661, 1.5773", \
                        "0.18704, 0.19518, 0.21508, 0.26399, 0.38994, 0.72401, 1.6147", \
                        "0.27364, 0.28182, 0.30187, 0.35090, 0.47691, 0.81098, 1.7017", \
                        "0.44337, 0.45234, 0.47367, 0.52418, 0.65077, 0.98475, 1.8754", \
                        "0.74688, 0.75750, 0.78172, 0.83548, 0.96374, 1.2991, 2.1893");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11038, 0.14597, 0.24047, 0.49284, 1.1662, 2.9644, 7.7659", \
                        "0.11049, 0.14588, 0.24059, 0.49286, 1.1663, 2.9644, 7.7659", \
                        "0.11049, 0.14596, 0.24039, 0.49284, 1.1663, 2.9644, 7.7659", \
                        "0.11049, 0.14593, 0.24060, 0.49278, 1.1663, 2.9644, 7.7660", \
                        "0.11075, 0.14593, 0.24064, 0.49287, 1.1663, 2.9645, 7.7659", \
                        "0.11125, 0.14643, 0.24096, 0.49299, 1.1663, 2.9645, 7.7660", \
                        "0.11355, 0.14797, 0.24171, 0.49359, 1.1667, 2.9644, 7.7660");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039765, 0.048160, 0.070190, 0.12981, 0.29355, 0.73579, 1.9174", \
                        "0.039705, 0.048149, 0.070209, 0.12976, 0.29359, 0.73589, 1.9175", \
                        "0.039759, 0.048146, 0.070247, 0.12977, 0.29359, 0.73589, 1.9176", \
                        "0.039768, 0.048175, 0.070184, 0.12978, 0.29360, 0.73589, 1.9172", \
                        "0.040113, 0.048523, 0.070374, 0.12987, 0.29358, 0.73589, 1.9175", \
                        "0.045309, 0.053649, 0.075160, 0.13325, 0.29458, 0.73583, 1.9176", \
                        "0.057782, 0.066029, 0.086436, 0.14118, 0.29867, 0.73784, 1.9176");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10459, 0.13219, 0.20483, 0.39702, 0.90861, 2.2738, 5.9191", \
                        "0.10879, 0.13667, 0.20982, 0.40251, 0.91443, 2.2798, 5.9252", \
                        "0.12121, 0.14920, 0.22272, 0.41614, 0.92869, 2.2944, 5.9399", \
                        "0.15398, 0.18180, 0.25521, 0.44904, 0.96243, 2.3288, 5.9746", \
                        "0.23417, 0.26119, 0.33403, 0.52742, 1.0413, 2.4085, 6.0549", \
                        "0.39011, 0.43139, 0.51916, 0.71217, 1.2252, 2.5929, 6.2401", \
                        "0.66230, 0.73053, 0.87250, 1.1356, 1.6539, 3.0202, 6.6677");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031430, 0.038184, 0.055936, 0.10291, 0.22782, 0.56120, 1.4514", \
                        "0.037261, 0.044147, 0.062026, 0.10906, 0.23400, 0.56742, 1.4576", \
                        "0.050741, 0.057709, 0.075722, 0.12294, 0.24800, 0.58145, 1.4716", \
                        "0.078313, 0.087690, 0.10747, 0.15478, 0.27999, 0.61345, 1.5037", \
                        "0.12197, 0.13738, 0.16930, 0.22848, 0.35375, 0.68713, 1.5773", \
                        "0.18955, 0.21498, 0.26742, 0.36341, 0.52468, 0.85759, 1.7472", \
                        "0.28740, 0.33107, 0.42008, 0.57869, 0.83873, 1.2534, 2.1406");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11024, 0.14585, 0.24043, 0.49285, 1.1662, 2.9644, 7.7659", \
                        "0.11028, 0.14572, 0.24055, 0.49286, 1.1662, 2.9644, 7.7660", \
                        "0.11020, 0.14582, 0.24041, 0.49285, 1.1663, 2.9644, 7.7659", \
                        "0.10959, 0.14565, 0.24046, 0.49288, 1.1663, 2.9644, 7.7659", \
                        "0.12220, 0.15220, 0.24072, 0.49281, 1.1663, 2.9645, 7.7660", \
                        "0.18289, 0.21040, 0.27773, 0.49782, 1.1663, 2.9644, 7.7660", \
                        "0.30574, 0.34273, 0.42459, 0.60146, 1.1782, 2.9645, 7.7660");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025799, 0.034529, 0.057708, 0.11974, 0.28530, 0.72773, 1.9089", \
                        "0.025774, 0.034504, 0.057678, 0.11974, 0.28532, 0.72782, 1.9087", \
                        "0.026696, 0.034813, 0.057682, 0.11972, 0.28532, 0.72783, 1.9090", \
                        "0.038589, 0.044717, 0.062839, 0.11991, 0.28537, 0.72780, 1.9091", \
                        "0.065677, 0.074441, 0.093458, 0.13756, 0.28615, 0.72773, 1.9088", \
                        "0.11680, 0.12966, 0.15771, 0.21273, 0.32873, 0.72855, 1.9090", \
                        "0.21530, 0.23503, 0.27705, 0.35816, 0.50512, 0.81732, 1.9093");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0068033, 0.0078979, 0.010783, 0.018430, 0.038783, 0.091054, 0.21029", \
                        "0.0067224, 0.0078293, 0.010736, 0.018405, 0.038772, 0.091058, 0.21034", \
                        "0.0066233, 0.0077331, 0.010657, 0.018355, 0.038748, 0.091070, 0.21043", \
                        "0.0065359, 0.0076361, 0.010554, 0.018272, 0.038701, 0.091094, 0.21065", \
                        "0.0064702, 0.0075616, 0.010464, 0.018169, 0.038620, 0.091148, 0.21113", \
                        "0.0064355, 0.0075169, 0.010400, 0.018081, 0.038521, 0.091284, 0.21220", \
                        "0.0064288, 0.0075019, 0.010372, 0.018027, 0.038440, 0.091585, 0.21455");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00054566, -0.0015985, -0.0044350, -0.012045, -0.032395, -0.086747, -0.23189", \
                        "-0.00057452, -0.0016113, -0.0044274, -0.012021, -0.032361, -0.086709, -0.23185", \
                        "-0.00066098, -0.0016737, -0.0044557, -0.012019, -0.032340, -0.086680, -0.23182", \
                        "-0.00081524, -0.0018124, -0.0045507, -0.012063, -0.032350, -0.086671, -0.23180", \
                        "-0.00099699, -0.0019985, -0.0047231, -0.012178, -0.032403, -0.086688, -0.23180", \
                        "-0.0011234, -0.0021518, -0.0049112, -0.012359, -0.032518, -0.086742, -0.23182", \
                        "-0.0011733, -0.0022245, -0.0050313, -0.012541, -0.032697, -0.086850, -0.23187");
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
                    values ("0.10459, 0.13219, 0.20483, 0.39702, 0.90861, 2.2738, 5.9191", \
                        "0.10879, 0.13667, 0.20982, 0.40251, 0.91443, 2.2798, 5.9252", \
                        "0.12121, 0.14920, 0.22272, 0.41614, 0.92869, 2.2944, 5.9399", \
                        "0.15398, 0.18180, 0.25521, 0.44904, 0.96243, 2.3288, 5.9746", \
                        "0.23417, 0.26119, 0.33403, 0.52742, 1.0413, 2.4085, 6.0549", \
                        "0.39011, 0.43139, 0.51916, 0.71217, 1.2252, 2.5929, 6.2401", \
                        "0.66230, 0.73053, 0.87250, 1.1356, 1.6539, 3.0202, 6.6677");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031430, 0.038184, 0.055936, 0.10291, 0.22782, 0.56120, 1.4514", \
                        "0.037261, 0.044147, 0.062026, 0.10906, 0.23400, 0.56742, 1.4576", \
                        "0.050741, 0.057709, 0.075722, 0.12294, 0.24800, 0.58145, 1.4716", \
                        "0.078313, 0.087690, 0.10747, 0.15478, 0.27999, 0.61345, 1.5037", \
                        "0.12197, 0.13738, 0.16930, 0.22848, 0.35375, 0.68713, 1.5773", \
                        "0.18955, 0.21498, 0.26742, 0.36341, 0.52468, 0.85759, 1.7472", \
                        "0.28740, 0.33107, 0.42008, 0.57869, 0.83873, 1.2534, 2.1406");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11024, 0.14585, 0.24043, 0.49285, 1.1662, 2.9644, 7.7659", \
                        "0.11028, 0.14572, 0.24055, 0.49286, 1.1662, 2.9644, 7.7660", \
                        "0.11020, 0.14582, 0.24041, 0.49285, 1.1663, 2.9644, 7.7659", \
                        "0.10959, 0.14565, 0.24046, 0.49288, 1.1663, 2.9644, 7.7659", \
                        "0.12220, 0.15220, 0.24072, 0.49281, 1.1663, 2.9645, 7.7660", \
                        "0.18289, 0.21040, 0.27773, 0.49782, 1.1663, 2.9644, 7.7660", \
                        "0.30574, 0.34273, 0.42459, 0.60146, 1.1782, 2.9645, 7.7660");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025799, 0.034529, 0.057708, 0.11974, 0.28530, 0.72773, 1.9089", \
                        "0.025774, 0.034504, 0.057678, 0.11974, 0.28532, 0.72782, 1.9087", \
                        "0.026696, 0.034813, 0.057682, 0.11972, 0.28532, 0.72783, 1.9090", \
                        "0.038589, 0.044717, 0.062839, 0.11991, 0.28537, 0.72780, 1.9091", \
                        "0.065677, 0.074441, 0.093458, 0.13756, 0.28615, 0.72773, 1.9088", \
                        "0.11680, 0.12966, 0.15771, 0.21273, 0.32873, 0.72855, 1.9090", \
                        "0.21530, 0.23503, 0.27705, 0.35816, 0.50512, 0.81732, 1.9093");
                }
            }
        }
    }
}
