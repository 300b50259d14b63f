/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v80") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v80";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.036198;
        leakage_power () {
            value : 0.036506;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.036506;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.035018;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.036763;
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
            capacitance : 0.0047798;
            rise_capacitance : 0.0047801;
            fall_capacitance : 0.0047796;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022097;
            rise_capacitance : 0.0022062;
            fall_capacitance : 0.0022131;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072561;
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
                    values ("0.060143, 0.073189, 0.10670, 0.19306, 0.41944, 1.0212, 2.6269", \
                        "0.064366, 0.077279, 0.11066, 0.19721, 0.42395, 1.0260, 2.6318", \
                        "0.072869, 0.085662, 0.11884, 0.20544, 0.43268, 1.0351, 2.6412", \
                        "0.086817, 0.099494, 0.13237, 0.21870, 0.44623, 1.0492, 2.6556", \
                        "0.10890, 0.12138, 0.15385, 0.23977, 0.46707, 1.0705, 2.6774", \
                        "0.14530, 0.15780, 0.18963, 0.27458, 0.50126, 1.1047, 2.7121", \
                        "0.20869, 0.22254, 0.25396, 0.33736, 0.56224, 1.1648, 2.7722");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17520, 0.18071, 0.19240, 0.21510, 0.25998, 0.36063, 0.61886", \
                        "0.17761, 0.18311, 0.19477, 0.21745, 0.26235, 0.36300, 0.62122", \
                        "0.18901, 0.19450, 0.20614, 0.22880, 0.27369, 0.37434, 0.63256", \
                        "0.21904, 0.22450, 0.23614, 0.25879, 0.30368, 0.40433, 0.66259", \
                        "0.27525, 0.28070, 0.29232, 0.31498, 0.35988, 0.46054, 0.71883", \
                        "0.36792, 0.37341, 0.38509, 0.40784, 0.45293, 0.55401, 0.81248", \
                        "0.52877, 0.53425, 0.54590, 0.56860, 0.61359, 0.71447, 0.97335");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049791, 0.066213, 0.11034, 0.22825, 0.54327, 1.3845, 3.6307", \
                        "0.049806, 0.066237, 0.11038, 0.22838, 0.54327, 1.3843, 3.6307", \
                        "0.049797, 0.066261, 0.11041, 0.22838, 0.54318, 1.3845, 3.6307", \
                        "0.050333, 0.066701, 0.11052, 0.22840, 0.54325, 1.3844, 3.6309", \
                        "0.051729, 0.067544, 0.11099, 0.22865, 0.54324, 1.3843, 3.6309", \
                        "0.058331, 0.071798, 0.11213, 0.22881, 0.54356, 1.3845, 3.6307", \
                        "0.070061, 0.080949, 0.11616, 0.22897, 0.54374, 1.3847, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023829, 0.027350, 0.035310, 0.053265, 0.096802, 0.21580, 0.55017", \
                        "0.023848, 0.027348, 0.035352, 0.053287, 0.096834, 0.21582, 0.55017", \
                        "0.023852, 0.027364, 0.035346, 0.053302, 0.096845, 0.21582, 0.55016", \
                        "0.023874, 0.027370, 0.035369, 0.053304, 0.096816, 0.21582, 0.55019", \
                        "0.023900, 0.027370, 0.035388, 0.053319, 0.096850, 0.21581, 0.55020", \
                        "0.024012, 0.027525, 0.035583, 0.053608, 0.097271, 0.21640, 0.55031", \
                        "0.023962, 0.027503, 0.035494, 0.053460, 0.097003, 0.21624, 0.55125");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029652, 0.031400, 0.035890, 0.047469, 0.077879, 0.15868, 0.37388", \
                        "0.029674, 0.031405, 0.035872, 0.047463, 0.077923, 0.15877, 0.37400", \
                        "0.029982, 0.031676, 0.036118, 0.047721, 0.078265, 0.15917, 0.37442", \
                        "0.031433, 0.033104, 0.037494, 0.049079, 0.079631, 0.16063, 0.37591", \
                        "0.035336, 0.036957, 0.041287, 0.052797, 0.083336, 0.16439, 0.37981", \
                        "0.044529, 0.046083, 0.050315, 0.061697, 0.092141, 0.17319, 0.38877", \
                        "0.065495, 0.066989, 0.071100, 0.082292, 0.11250, 0.19346, 0.40914");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049931, 0.048507, 0.044566, 0.033614, 0.0035891, -0.077075, -0.29270", \
                        "0.048744, 0.047296, 0.043351, 0.032372, 0.0023529, -0.078299, -0.29390", \
                        "0.047914, 0.046460, 0.042507, 0.031518, 0.0014788, -0.079160, -0.29474", \
                        "0.047716, 0.046259, 0.042289, 0.031289, 0.0012650, -0.079378, -0.29494", \
                        "0.048595, 0.047133, 0.043152, 0.032156, 0.0021505, -0.078489, -0.29402", \
                        "0.050691, 0.049232, 0.045243, 0.034237, 0.0042237, -0.076409, -0.29195", \
                        "0.054959, 0.053510, 0.049514, 0.038508, 0.0085033, -0.072128, -0.28766");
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
                    values ("0.060143, 0.073189, 0.10670, 0.19306, 0.41944, 1.0212, 2.6269", \
                        "0.064366, 0.077279, 0.11066, 0.19721, 0.42395, 1.0260, 2.6318", \
                        "0.072869, 0.085662, 0.11884, 0.20544, 0.43268, 1.0351, 2.6412", \
                        "0.086817, 0.099494, 0.13237, 0.21870, 0.44623, 1.0492, 2.6556", \
                        "0.10890, 0.12138, 0.15385, 0.23977, 0.46707, 1.0705, 2.6774", \
                        "0.14530, 0.15780, 0.18963, 0.27458, 0.50126, 1.1047, 2.7121", \
                        "0.20869, 0.22254, 0.25396, 0.33736, 0.56224, 1.1648, 2.7722");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17520, 0.18071, 0.19240, 0.21510, 0.25998, 0.36063, 0.61886", \
                        "0.17761, 0.18311, 0.19477, 0.21745, 0.26235, 0.36300, 0.62122", \
                        "0.18901, 0.19450, 0.20614, 0.22880, 0.27369, 0.37434, 0.63256", \
                        "0.21904, 0.22450, 0.23614, 0.25879, 0.30368, 0.40433, 0.66259", \
                        "0.27525, 0.28070, 0.29232, 0.31498, 0.35988, 0.46054, 0.71883", \
                        "0.36792, 0.37341, 0.38509, 0.40784, 0.45293, 0.55401, 0.81248", \
                        "0.52877, 0.53425, 0.54590, 0.56860, 0.61359, 0.71447, 0.97335");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049791, 0.066213, 0.11034, 0.22825, 0.54327, 1.3845, 3.6307", \
                        "0.049806, 0.066237, 0.11038, 0.22838, 0.54327, 1.3843, 3.6307", \
                        "0.049797, 0.066261, 0.11041, 0.22838, 0.54318, 1.3845, 3.6307", \
                        "0.050333, 0.066701, 0.11052, 0.22840, 0.54325, 1.3844, 3.6309", \
                        "0.051729, 0.067544, 0.11099, 0.22865, 0.54324, 1.3843, 3.6309", \
                        "0.058331, 0.071798, 0.11213, 0.22881, 0.54356, 1.3845, 3.6307", \
                        "0.070061, 0.080949, 0.11616, 0.22897, 0.54374, 1.3847, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023829, 0.027350, 0.035310, 0.053265, 0.096802, 0.21580, 0.55017", \
                        "0.023848, 0.027348, 0.035352, 0.053287, 0.096834, 0.21582, 0.55017", \
                        "0.023852, 0.027364, 0.035346, 0.053302, 0.096845, 0.21582, 0.55016", \
                        "0.023874, 0.027370, 0.035369, 0.053304, 0.096816, 0.21582, 0.55019", \
                        "0.023900, 0.027370, 0.035388, 0.053319, 0.096850, 0.21581, 0.55020", \
                        "0.024012, 0.027525, 0.035583, 0.053608, 0.097271, 0.21640, 0.55031", \
                        "0.023962, 0.027503, 0.035494, 0.053460, 0.097003, 0.21624, 0.55125");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056374, 0.068908, 0.10170, 0.18737, 0.41338, 1.0151, 2.6207", \
                        "0.060737, 0.073078, 0.10574, 0.19170, 0.41824, 1.0204, 2.6262", \
                        "0.071703, 0.083908, 0.11620, 0.20182, 0.42876, 1.0314, 2.6377", \
                        "0.094991, 0.10814, 0.14042, 0.22569, 0.45229, 1.0554, 2.6623", \
                        "0.13467, 0.15215, 0.19201, 0.28115, 0.50765, 1.1106, 2.7180", \
                        "0.20369, 0.22866, 0.28431, 0.39799, 0.63654, 1.2397, 2.8471", \
                        "0.34415, 0.37721, 0.45259, 0.60943, 0.91234, 1.5396, 3.1472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012330, 0.014550, 0.020150, 0.034249, 0.070796, 0.16759, 0.42557", \
                        "0.016725, 0.019039, 0.024424, 0.038441, 0.074974, 0.17176, 0.42973", \
                        "0.022389, 0.025820, 0.033364, 0.048430, 0.084826, 0.18155, 0.43949", \
                        "0.027004, 0.032199, 0.043675, 0.066431, 0.10799, 0.20437, 0.46218", \
                        "0.024982, 0.032842, 0.050336, 0.085217, 0.14841, 0.25786, 0.51481", \
                        "0.0014724, 0.013377, 0.039986, 0.093295, 0.19016, 0.35557, 0.63787", \
                        "-0.080956, -0.062830, -0.022223, 0.058995, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049070, 0.065685, 0.10999, 0.22805, 0.54307, 1.3844, 3.6308", \
                        "0.049087, 0.065673, 0.11002, 0.22823, 0.54316, 1.3844, 3.6309", \
                        "0.049252, 0.065759, 0.11003, 0.22816, 0.54323, 1.3844, 3.6308", \
                        "0.055480, 0.070138, 0.11145, 0.22829, 0.54320, 1.3845, 3.6307", \
                        "0.076449, 0.090772, 0.12811, 0.23425, 0.54333, 1.3844, 3.6309", \
                        "0.11617, 0.13339, 0.17558, 0.27667, 0.55662, 1.3845, 3.6307", \
                        "0.17925, 0.20149, 0.25634, 0.37891, 0.65157, 1.4084, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091279, 0.011747, 0.018533, 0.036251, 0.083594, 0.21033, 0.54900", \
                        "0.011066, 0.013067, 0.018958, 0.036186, 0.083594, 0.21035, 0.54894", \
                        "0.017152, 0.019574, 0.024988, 0.038965, 0.083591, 0.21033, 0.54895", \
                        "0.027489, 0.031160, 0.039199, 0.055051, 0.091230, 0.21039, 0.54902", \
                        "0.045372, 0.051022, 0.063259, 0.087108, 0.13016, 0.22673, 0.54903", \
                        "0.077557, 0.086273, 0.10499, 0.14104, 0.20561, 0.31563, 0.57933", \
                        "0.13805, 0.15217, 0.18125, 0.23581, 0.33211, 0.49791, 0.77571");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011718, 0.013396, 0.017796, 0.029291, 0.059658, 0.14043, 0.35564", \
                        "0.011525, 0.013179, 0.017564, 0.029098, 0.059546, 0.14039, 0.35562", \
                        "0.011402, 0.013022, 0.017368, 0.028881, 0.059361, 0.14029, 0.35558", \
                        "0.011322, 0.012936, 0.017239, 0.028672, 0.059129, 0.14012, 0.35548", \
                        "0.011284, 0.012890, 0.017166, 0.028557, 0.058926, 0.13988, 0.35536", \
                        "0.011831, 0.013343, 0.017490, 0.028724, 0.058933, 0.13974, 0.35520", \
                        "0.014489, 0.015781, 0.019542, 0.030265, 0.059884, 0.14019, 0.35533");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00040801, -0.0011659, -0.0053971, -0.016720, -0.046939, -0.12765, -0.34325", \
                        "0.00026270, -0.0013024, -0.0055139, -0.016808, -0.047021, -0.12773, -0.34330", \
                        "0.000089598, -0.0014645, -0.0056456, -0.016902, -0.047084, -0.12776, -0.34332", \
                        "-0.000059939, -0.0016093, -0.0057788, -0.017000, -0.047146, -0.12783, -0.34338", \
                        "0.000081653, -0.0015182, -0.0057610, -0.017032, -0.047177, -0.12784, -0.34339", \
                        "0.0010945, -0.00059450, -0.0050278, -0.016582, -0.046960, -0.12774, -0.34333", \
                        "0.0043176, 0.0024930, -0.0022439, -0.014393, -0.045581, -0.12701, -0.34296");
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
                    values ("0.056374, 0.068908, 0.10170, 0.18737, 0.41338, 1.0151, 2.6207", \
                        "0.060737, 0.073078, 0.10574, 0.19170, 0.41824, 1.0204, 2.6262", \
                        "0.071703, 0.083908, 0.11620, 0.20182, 0.42876, 1.0314, 2.6377", \
                        "0.094991, 0.10814, 0.14042, 0.22569, 0.45229, 1.0554, 2.6623", \
                        "0.13467, 0.15215, 0.19201, 0.28115, 0.50765, 1.1106, 2.7180", \
                        "0.20369, 0.22866, 0.28431, 0.39799, 0.63654, 1.2397, 2.8471", \
                        "0.34415, 0.37721, 0.45259, 0.60943, 0.91234, 1.5396, 3.1472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012330, 0.014550, 0.020150, 0.034249, 0.070796, 0.16759, 0.42557", \
                        "0.016725, 0.019039, 0.024424, 0.038441, 0.074974, 0.17176, 0.42973", \
                        "0.022389, 0.025820, 0.033364, 0.048430, 0.084826, 0.18155, 0.43949", \
                        "0.027004, 0.032199, 0.043675, 0.066431, 0.10799, 0.20437, 0.46218", \
                        "0.024982, 0.032842, 0.050336, 0.085217, 0.14841, 0.25786, 0.51481", \
                        "0.0014724, 0.013377, 0.039986, 0.093295, 0.19016, 0.35557, 0.63787", \
                        "-0.080956, -0.062830, -0.022223, 0.058995, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049070, 0.065685, 0.10999, 0.22805, 0.54307, 1.3844, 3.6308", \
                        "0.049087, 0.065673, 0.11002, 0.22823, 0.54316, 1.3844, 3.6309", \
                        "0.049252, 0.065759, 0.11003, 0.22816, 0.54323, 1.3844, 3.6308", \
                        "0.055480, 0.070138, 0.11145, 0.22829, 0.54320, 1.3845, 3.6307", \
                        "0.076449, 0.090772, 0.12811, 0.23425, 0.54333, 1.3844, 3.6309", \
                        "0.11617, 0.13339, 0.17558, 0.27667, 0.55662, 1.3845, 3.6307", \
                        "0.17925, 0.20149, 0.25634, 0.37891, 0.65157, 1.4084, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091279, 0.011747, 0.018533, 0.036251, 0.083594, 0.21033, 0.54900", \
                        "0.011066, 0.013067, 0.018958, 0.036186, 0.083594, 0.21035, 0.54894", \
                        "0.017152, 0.019574, 0.024988, 0.038965, 0.083591, 0.21033, 0.54895", \
                        "0.027489, 0.031160, 0.039199, 0.055051, 0.091230, 0.21039, 0.54902", \
                        "0.045372, 0.051022, 0.063259, 0.087108, 0.13016, 0.22673, 0.54903", \
                        "0.077557, 0.086273, 0.10499, 0.14104, 0.20561, 0.31563, 0.57933", \
                        "0.13805, 0.15217, 0.18125, 0.23581, 0.33211, 0.49791, 0.77571");
                }
            }
        }
    }
}
