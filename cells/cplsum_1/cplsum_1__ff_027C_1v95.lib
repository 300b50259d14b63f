/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_027C_1v95") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.056739;
        leakage_power () {
            value : 0.060418;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.074754;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.044458;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.047328;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0092359;
            rise_capacitance : 0.0057802;
            fall_capacitance : 0.012692;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011890;
            rise_capacitance : 0.0011890;
            fall_capacitance : 0.0011890;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0011613;
            rise_capacitance : 0.0011612;
            fall_capacitance : 0.0011615;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.075081;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15292, 0.16662, 0.20228, 0.29525, 0.54288, 1.2101, 3.0002", \
                        "0.15634, 0.17004, 0.20579, 0.29894, 0.54669, 1.2138, 3.0039", \
                        "0.16277, 0.17644, 0.21220, 0.30564, 0.55381, 1.2209, 3.0107", \
                        "0.17725, 0.19093, 0.22674, 0.32071, 0.56963, 1.2367, 3.0259", \
                        "0.22983, 0.24157, 0.27108, 0.35797, 0.60703, 1.2732, 3.0607", \
                        "0.39332, 0.40957, 0.44938, 0.53889, 0.74468, 1.3554, 3.1394", \
                        "0.73348, 0.75507, 0.80844, 0.93073, 1.1854, 1.7347, 3.3197");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10819, 0.11453, 0.13086, 0.17226, 0.27599, 0.53355, 1.1679", \
                        "0.11265, 0.11902, 0.13537, 0.17679, 0.28051, 0.53799, 1.1724", \
                        "0.12418, 0.13058, 0.14697, 0.18841, 0.29210, 0.54962, 1.1839", \
                        "0.15205, 0.15849, 0.17498, 0.21649, 0.32016, 0.57753, 1.2117", \
                        "0.20624, 0.21275, 0.22934, 0.27107, 0.37483, 0.63226, 1.2663", \
                        "0.30434, 0.31109, 0.32799, 0.36985, 0.47360, 0.73101, 1.3649", \
                        "0.49831, 0.50565, 0.52330, 0.56567, 0.66963, 0.92671, 1.5608");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094577, 0.10977, 0.15047, 0.25972, 0.55238, 1.3351, 3.4258", \
                        "0.094508, 0.10981, 0.15053, 0.25954, 0.55239, 1.3350, 3.4256", \
                        "0.094598, 0.10978, 0.15053, 0.25964, 0.55233, 1.3350, 3.4259", \
                        "0.094625, 0.10981, 0.15059, 0.25964, 0.55238, 1.3350, 3.4259", \
                        "0.095719, 0.11091, 0.15125, 0.25979, 0.55231, 1.3349, 3.4259", \
                        "0.11853, 0.13382, 0.17100, 0.26237, 0.55324, 1.3352, 3.4258", \
                        "0.14682, 0.16685, 0.21581, 0.32976, 0.57621, 1.3375, 3.4260");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049291, 0.055899, 0.073000, 0.11622, 0.22117, 0.47385, 1.0961", \
                        "0.049262, 0.055867, 0.072981, 0.11621, 0.22117, 0.47382, 1.0964", \
                        "0.049229, 0.055836, 0.072941, 0.11618, 0.22115, 0.47386, 1.0960", \
                        "0.053764, 0.059821, 0.075825, 0.11765, 0.22126, 0.47389, 1.0966", \
                        "0.070396, 0.075712, 0.089805, 0.12792, 0.22847, 0.47718, 1.0983", \
                        "0.10812, 0.11465, 0.13035, 0.16585, 0.25403, 0.49147, 1.1052", \
                        "0.17569, 0.18606, 0.20865, 0.25726, 0.34931, 0.55182, 1.1334");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039598, 0.042807, 0.051134, 0.072439, 0.12740, 0.28436, 0.71393", \
                        "0.039680, 0.042850, 0.051110, 0.072383, 0.12744, 0.28437, 0.71390", \
                        "0.041053, 0.044148, 0.052268, 0.073435, 0.12859, 0.28479, 0.71427", \
                        "0.046350, 0.049381, 0.057371, 0.078357, 0.13348, 0.28722, 0.71654", \
                        "0.060459, 0.063660, 0.071901, 0.093019, 0.14807, 0.29501, 0.72384", \
                        "0.092727, 0.096330, 0.10557, 0.12855, 0.18506, 0.33068, 0.74266", \
                        "0.16527, 0.16949, 0.18020, 0.20648, 0.26917, 0.41930, 0.80587");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026965, 0.025312, 0.020935, 0.0094111, -0.021015, -0.10187, -0.31751", \
                        "0.026851, 0.025201, 0.020830, 0.0093079, -0.021121, -0.10198, -0.31762", \
                        "0.026846, 0.025204, 0.020844, 0.0093276, -0.021110, -0.10198, -0.31763", \
                        "0.027186, 0.025555, 0.021219, 0.0097225, -0.020726, -0.10162, -0.31728", \
                        "0.028566, 0.026935, 0.022603, 0.011117, -0.019347, -0.10026, -0.31598", \
                        "0.032525, 0.030875, 0.026513, 0.014991, -0.015532, -0.096566, -0.31229", \
                        "0.054571, 0.050776, 0.041795, 0.024776, -0.0059245, -0.087155, -0.30315");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15292, 0.16662, 0.20228, 0.29525, 0.54288, 1.2101, 3.0002", \
                        "0.15634, 0.17004, 0.20579, 0.29894, 0.54669, 1.2138, 3.0039", \
                        "0.16277, 0.17644, 0.21220, 0.30564, 0.55381, 1.2209, 3.0107", \
                        "0.17725, 0.19093, 0.22674, 0.32071, 0.56963, 1.2367, 3.0259", \
                        "0.21406, 0.22777, 0.26381, 0.35797, 0.60703, 1.2732, 3.0607", \
                        "0.28917, 0.30372, 0.34124, 0.43794, 0.68947, 1.3554, 3.1394", \
                        "0.43511, 0.45098, 0.49139, 0.59406, 0.85673, 1.5349, 3.3197");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10819, 0.11453, 0.13086, 0.17226, 0.27599, 0.53355, 1.1679", \
                        "0.11265, 0.11902, 0.13537, 0.17679, 0.28051, 0.53799, 1.1724", \
                        "0.12418, 0.13058, 0.14697, 0.18841, 0.29210, 0.54962, 1.1839", \
                        "0.15205, 0.15849, 0.17498, 0.21649, 0.32016, 0.57753, 1.2117", \
                        "0.20624, 0.21275, 0.22934, 0.27107, 0.37483, 0.63226, 1.2663", \
                        "0.30434, 0.31109, 0.32799, 0.36985, 0.47360, 0.73101, 1.3649", \
                        "0.49831, 0.50565, 0.52330, 0.56567, 0.66963, 0.92671, 1.5608");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094577, 0.10977, 0.15047, 0.25972, 0.55238, 1.3351, 3.4258", \
                        "0.094508, 0.10981, 0.15053, 0.25954, 0.55239, 1.3350, 3.4256", \
                        "0.094598, 0.10978, 0.15053, 0.25964, 0.55233, 1.3350, 3.4259", \
                        "0.094625, 0.10981, 0.15059, 0.25964, 0.55238, 1.3350, 3.4259", \
                        "0.095719, 0.11091, 0.15125, 0.25979, 0.55231, 1.3349, 3.4259", \
                        "0.099754, 0.11465, 0.15472, 0.26237, 0.55324, 1.3352, 3.4258", \
                        "0.10411, 0.11951, 0.15984, 0.26806, 0.55923, 1.3375, 3.4260");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049291, 0.055899, 0.073000, 0.11622, 0.22117, 0.47385, 1.0961", \
                        "0.049262, 0.055867, 0.072981, 0.11621, 0.22117, 0.47382, 1.0964", \
                        "0.049229, 0.055836, 0.072941, 0.11618, 0.22115, 0.47386, 1.0960", \
                        "0.049311, 0.055858, 0.072958, 0.11618, 0.22116, 0.47389, 1.0966", \
                        "0.051091, 0.057345, 0.073956, 0.11674, 0.22149, 0.47411, 1.0966", \
                        "0.055638, 0.061429, 0.076930, 0.11818, 0.22201, 0.47450, 1.0969", \
                        "0.063822, 0.069215, 0.083317, 0.12198, 0.22378, 0.47508, 1.0975");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10049, 0.11226, 0.14291, 0.22233, 0.42876, 0.97372, 2.4251", \
                        "0.10518, 0.11683, 0.14735, 0.22660, 0.43326, 0.97857, 2.4302", \
                        "0.11749, 0.12890, 0.15902, 0.23795, 0.44482, 0.99076, 2.4428", \
                        "0.14996, 0.16113, 0.19071, 0.26894, 0.47560, 1.0221, 2.4749", \
                        "0.22983, 0.24157, 0.27108, 0.34857, 0.55414, 1.1003, 2.5538", \
                        "0.39332, 0.40957, 0.44938, 0.53889, 0.74468, 1.2890, 2.7413", \
                        "0.73348, 0.75507, 0.80844, 0.93073, 1.1854, 1.7347, 3.1829");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063629, 0.070151, 0.086784, 0.12847, 0.23213, 0.48914, 1.1226", \
                        "0.061324, 0.067824, 0.084427, 0.12610, 0.22973, 0.48677, 1.1204", \
                        "0.058593, 0.065123, 0.081807, 0.12363, 0.22748, 0.48472, 1.1182", \
                        "0.053804, 0.060855, 0.078551, 0.12164, 0.22633, 0.48446, 1.1189", \
                        "0.041681, 0.050131, 0.070321, 0.11689, 0.22600, 0.48675, 1.1235", \
                        "-0.0011640, 0.010819, 0.038710, 0.098810, 0.22131, 0.49265, 1.1359", \
                        "-0.13143, -0.11384, -0.072806, 0.013710, 0.18229, 0.49507, 1.1625");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081541, 0.095796, 0.13454, 0.23875, 0.51719, 1.2612, 3.2477", \
                        "0.081481, 0.095961, 0.13465, 0.23877, 0.51732, 1.2611, 3.2478", \
                        "0.081475, 0.096019, 0.13482, 0.23871, 0.51727, 1.2612, 3.2479", \
                        "0.081501, 0.096008, 0.13481, 0.23873, 0.51736, 1.2612, 3.2477", \
                        "0.091406, 0.10398, 0.13910, 0.23903, 0.51724, 1.2611, 3.2479", \
                        "0.11853, 0.13382, 0.17100, 0.26108, 0.51912, 1.2612, 3.2478", \
                        "0.14682, 0.16685, 0.21581, 0.32976, 0.57621, 1.2648, 3.2480");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046107, 0.052892, 0.070436, 0.11427, 0.21978, 0.47286, 1.0955", \
                        "0.046203, 0.052956, 0.070455, 0.11427, 0.21975, 0.47287, 1.0956", \
                        "0.047661, 0.054021, 0.070966, 0.11460, 0.22000, 0.47308, 1.0959", \
                        "0.053764, 0.059821, 0.075825, 0.11765, 0.22126, 0.47386, 1.0966", \
                        "0.070396, 0.075712, 0.089805, 0.12792, 0.22847, 0.47718, 1.0983", \
                        "0.10812, 0.11465, 0.13035, 0.16585, 0.25403, 0.49147, 1.1052", \
                        "0.17569, 0.18606, 0.20865, 0.25726, 0.34931, 0.55182, 1.1334");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13854, 0.15258, 0.18942, 0.28563, 0.53873, 1.2109, 3.0040", \
                        "0.14275, 0.15678, 0.19356, 0.28969, 0.54273, 1.2149, 3.0079", \
                        "0.15436, 0.16827, 0.20482, 0.30062, 0.55334, 1.2253, 3.0181", \
                        "0.18474, 0.19844, 0.23448, 0.32931, 0.58087, 1.2518, 3.0441", \
                        "0.25247, 0.26620, 0.30212, 0.39612, 0.64551, 1.3135, 3.1034", \
                        "0.39267, 0.40712, 0.44463, 0.54119, 0.79177, 1.4565, 3.2401", \
                        "0.68623, 0.70210, 0.74272, 0.84559, 1.1077, 1.7823, 3.5616");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069022, 0.075582, 0.092339, 0.13432, 0.23843, 0.49603, 1.1301", \
                        "0.073863, 0.080434, 0.097203, 0.13920, 0.24331, 0.50093, 1.1349", \
                        "0.087773, 0.094341, 0.11113, 0.15315, 0.25730, 0.51484, 1.1490", \
                        "0.12517, 0.13175, 0.14856, 0.19062, 0.29493, 0.55278, 1.1869", \
                        "0.21109, 0.21916, 0.23830, 0.28148, 0.38628, 0.64470, 1.2798", \
                        "0.38015, 0.39191, 0.41968, 0.47908, 0.59549, 0.85662, 1.4938", \
                        "0.71927, 0.73564, 0.77494, 0.86015, 1.0268, 1.3319, 1.9770");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094567, 0.10971, 0.15045, 0.25952, 0.55231, 1.3349, 3.4259", \
                        "0.094588, 0.10957, 0.15038, 0.25957, 0.55227, 1.3350, 3.4256", \
                        "0.094511, 0.10977, 0.15052, 0.25967, 0.55236, 1.3349, 3.4258", \
                        "0.094522, 0.10976, 0.15046, 0.25951, 0.55228, 1.3351, 3.4259", \
                        "0.095720, 0.11081, 0.15103, 0.25981, 0.55220, 1.3349, 3.4258", \
                        "0.098186, 0.11332, 0.15376, 0.26171, 0.55278, 1.3351, 3.4259", \
                        "0.10145, 0.11645, 0.15668, 0.26525, 0.55699, 1.3356, 3.4261");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047562, 0.054287, 0.071717, 0.11535, 0.22059, 0.47352, 1.0963", \
                        "0.047521, 0.054256, 0.071681, 0.11531, 0.22057, 0.47354, 1.0963", \
                        "0.047584, 0.054294, 0.071687, 0.11530, 0.22058, 0.47342, 1.0958", \
                        "0.049941, 0.056125, 0.072889, 0.11593, 0.22092, 0.47374, 1.0963", \
                        "0.068540, 0.073582, 0.086926, 0.12334, 0.22330, 0.47491, 1.0971", \
                        "0.10506, 0.11217, 0.12899, 0.16648, 0.24807, 0.48085, 1.1001", \
                        "0.15599, 0.16556, 0.18798, 0.23795, 0.33962, 0.54413, 1.1127");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032459, 0.035798, 0.044604, 0.067688, 0.12851, 0.29004, 0.72043", \
                        "0.032747, 0.036087, 0.044876, 0.067938, 0.12874, 0.29024, 0.72063", \
                        "0.034084, 0.037385, 0.046109, 0.069074, 0.12979, 0.29123, 0.72158", \
                        "0.038720, 0.041957, 0.050536, 0.073233, 0.13363, 0.29480, 0.72499", \
                        "0.050283, 0.053519, 0.062057, 0.084512, 0.14429, 0.30462, 0.73413", \
                        "0.075518, 0.078841, 0.087558, 0.11029, 0.17006, 0.32929, 0.75697", \
                        "0.12974, 0.13327, 0.14244, 0.16605, 0.22724, 0.38754, 0.81324");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015106, 0.013542, 0.0093414, -0.0019347, -0.032134, -0.11285, -0.32841", \
                        "0.015227, 0.013662, 0.0094650, -0.0018037, -0.031994, -0.11271, -0.32827", \
                        "0.015726, 0.014161, 0.0099650, -0.0012948, -0.031475, -0.11218, -0.32774", \
                        "0.017504, 0.015907, 0.011658, 0.00034391, -0.029874, -0.11060, -0.32617", \
                        "0.022566, 0.020909, 0.016510, 0.0049538, -0.025531, -0.10645, -0.32213", \
                        "0.034540, 0.032900, 0.028499, 0.016730, -0.014396, -0.096047, -0.31224", \
                        "0.061016, 0.059454, 0.055245, 0.043739, 0.012574, -0.070340, -0.28831");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095626, 0.10705, 0.13699, 0.21505, 0.42009, 0.96417, 2.4151", \
                        "0.099598, 0.11098, 0.14087, 0.21901, 0.42420, 0.96846, 2.4195", \
                        "0.10926, 0.12050, 0.15025, 0.22841, 0.43399, 0.97860, 2.4299", \
                        "0.12824, 0.13932, 0.16879, 0.24671, 0.45247, 0.99762, 2.4493", \
                        "0.16122, 0.17262, 0.20256, 0.28103, 0.48731, 1.0332, 2.4856", \
                        "0.21941, 0.23139, 0.26275, 0.34418, 0.55543, 1.1055, 2.5605", \
                        "0.32610, 0.33946, 0.37386, 0.46129, 0.68351, 1.2517, 2.7206");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069022, 0.075582, 0.092339, 0.13432, 0.23843, 0.49603, 1.1301", \
                        "0.073863, 0.080434, 0.097203, 0.13920, 0.24331, 0.50093, 1.1349", \
                        "0.087773, 0.094341, 0.11113, 0.15315, 0.25730, 0.51484, 1.1490", \
                        "0.12517, 0.13175, 0.14856, 0.19062, 0.29493, 0.55278, 1.1869", \
                        "0.21109, 0.21916, 0.23830, 0.28148, 0.38628, 0.64470, 1.2798", \
                        "0.38015, 0.39191, 0.41968, 0.47908, 0.59516, 0.85581, 1.4928", \
                        "0.71927, 0.73564, 0.77494, 0.86015, 1.0268, 1.3303, 1.9737");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081062, 0.095658, 0.13468, 0.23864, 0.51716, 1.2612, 3.2477", \
                        "0.081071, 0.095451, 0.13467, 0.23888, 0.51727, 1.2612, 3.2477", \
                        "0.081010, 0.095630, 0.13455, 0.23882, 0.51723, 1.2612, 3.2478", \
                        "0.081388, 0.095880, 0.13466, 0.23885, 0.51721, 1.2612, 3.2477", \
                        "0.083371, 0.097674, 0.13623, 0.23950, 0.51717, 1.2611, 3.2479", \
                        "0.086186, 0.10041, 0.13859, 0.24280, 0.51970, 1.2612, 3.2480", \
                        "0.091210, 0.10514, 0.14370, 0.24757, 0.52521, 1.2670, 3.2479");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047562, 0.054287, 0.071717, 0.11535, 0.22059, 0.47352, 1.0963", \
                        "0.047521, 0.054256, 0.071681, 0.11531, 0.22057, 0.47354, 1.0963", \
                        "0.047584, 0.054294, 0.071687, 0.11530, 0.22058, 0.47342, 1.0957", \
                        "0.049941, 0.056125, 0.072889, 0.11593, 0.22092, 0.47374, 1.0963", \
                        "0.068540, 0.073582, 0.086926, 0.12334, 0.22330, 0.47491, 1.0971", \
                        "0.10506, 0.11217, 0.12899, 0.16648, 0.24807, 0.48085, 1.1001", \
                        "0.15521, 0.16470, 0.18753, 0.23751, 0.33962, 0.54413, 1.1127");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13854, 0.15258, 0.18942, 0.28563, 0.53873, 1.2109, 3.0040", \
                        "0.14275, 0.15678, 0.19356, 0.28969, 0.54273, 1.2149, 3.0079", \
                        "0.15436, 0.16827, 0.20482, 0.30062, 0.55334, 1.2253, 3.0181", \
                        "0.18474, 0.19844, 0.23448, 0.32931, 0.58087, 1.2518, 3.0441", \
                        "0.25247, 0.26620, 0.30212, 0.39612, 0.64551, 1.3135, 3.1034", \
                        "0.39267, 0.40712, 0.44463, 0.54119, 0.79177, 1.4565, 3.2401", \
                        "0.68623, 0.70210, 0.74272, 0.84559, 1.1077, 1.7823, 3.5616");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065132, 0.071574, 0.088107, 0.12976, 0.23351, 0.49080, 1.1243", \
                        "0.070479, 0.076924, 0.093474, 0.13511, 0.23887, 0.49614, 1.1298", \
                        "0.085552, 0.092035, 0.10864, 0.15036, 0.25413, 0.51146, 1.1451", \
                        "0.12407, 0.13063, 0.14738, 0.18932, 0.29339, 0.55097, 1.1850", \
                        "0.21033, 0.21852, 0.23769, 0.28103, 0.38593, 0.64428, 1.2792", \
                        "0.37919, 0.39099, 0.41895, 0.47883, 0.59549, 0.85662, 1.4938", \
                        "0.71656, 0.73318, 0.77257, 0.85856, 1.0268, 1.3319, 1.9770");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094567, 0.10971, 0.15045, 0.25952, 0.55231, 1.3349, 3.4259", \
                        "0.094588, 0.10957, 0.15038, 0.25957, 0.55227, 1.3350, 3.4256", \
                        "0.094511, 0.10977, 0.15052, 0.25967, 0.55236, 1.3349, 3.4258", \
                        "0.094522, 0.10976, 0.15046, 0.25951, 0.55228, 1.3351, 3.4259", \
                        "0.095720, 0.11081, 0.15103, 0.25981, 0.55220, 1.3349, 3.4258", \
                        "0.098186, 0.11332, 0.15376, 0.26171, 0.55278, 1.3351, 3.4259", \
                        "0.10145, 0.11645, 0.15668, 0.26525, 0.55699, 1.3356, 3.4261");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046816, 0.053602, 0.071094, 0.11480, 0.22016, 0.47323, 1.0960", \
                        "0.046822, 0.053592, 0.071086, 0.11477, 0.22015, 0.47321, 1.0960", \
                        "0.047006, 0.053757, 0.071211, 0.11485, 0.22017, 0.47325, 1.0958", \
                        "0.049683, 0.055848, 0.072577, 0.11563, 0.22063, 0.47350, 1.0963", \
                        "0.068224, 0.073340, 0.086516, 0.12287, 0.22303, 0.47468, 1.0971", \
                        "0.10494, 0.11217, 0.12860, 0.16568, 0.24735, 0.48034, 1.0998", \
                        "0.15599, 0.16556, 0.18798, 0.23795, 0.33862, 0.54262, 1.1119");
                }
            }
        }
    }
}
