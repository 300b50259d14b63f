/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95") {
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
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.045597;
        leakage_power () {
            value : 0.049627;
            when : "!A";
        }
        leakage_power () {
            value : 0.041567;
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
            capacitance : 0.0048389;
            rise_capacitance : 0.0048407;
            fall_capacitance : 0.0048371;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.27940;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032018, 0.036301, 0.048095, 0.080068, 0.16882, 0.42452, 1.1676", \
                        "0.036544, 0.040741, 0.052400, 0.084304, 0.17321, 0.42901, 1.1720", \
                        "0.045380, 0.049542, 0.061003, 0.092716, 0.18174, 0.43779, 1.1809", \
                        "0.057375, 0.061701, 0.073248, 0.10489, 0.19386, 0.45012, 1.1936", \
                        "0.070941, 0.076201, 0.088607, 0.12016, 0.20894, 0.46524, 1.2089", \
                        "0.081204, 0.088303, 0.10403, 0.13671, 0.22465, 0.48068, 1.2246", \
                        "0.079851, 0.089007, 0.10903, 0.14603, 0.23281, 0.48780, 1.2315");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18322, 0.18802, 0.19900, 0.22110, 0.26312, 0.35212, 0.58194", \
                        "0.18483, 0.18958, 0.20052, 0.22258, 0.26457, 0.35357, 0.58334", \
                        "0.19488, 0.19962, 0.21055, 0.23259, 0.27455, 0.36355, 0.59335", \
                        "0.22045, 0.22520, 0.23612, 0.25815, 0.30011, 0.38911, 0.61892", \
                        "0.26480, 0.26955, 0.28045, 0.30247, 0.34444, 0.43344, 0.66326", \
                        "0.33778, 0.34254, 0.35350, 0.37563, 0.41781, 0.50727, 0.73738", \
                        "0.47596, 0.48073, 0.49169, 0.51382, 0.55596, 0.64527, 0.87562");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.013932, 0.019021, 0.034017, 0.076868, 0.20205, 0.56775, 1.6333", \
                        "0.013908, 0.019064, 0.034044, 0.076959, 0.20207, 0.56798, 1.6332", \
                        "0.014552, 0.019473, 0.034170, 0.076887, 0.20211, 0.56801, 1.6330", \
                        "0.016606, 0.021111, 0.035115, 0.077279, 0.20214, 0.56798, 1.6333", \
                        "0.022008, 0.026083, 0.038293, 0.078212, 0.20252, 0.56812, 1.6331", \
                        "0.031893, 0.036621, 0.047373, 0.081598, 0.20267, 0.56824, 1.6334", \
                        "0.045962, 0.051521, 0.062788, 0.090098, 0.20353, 0.56874, 1.6340");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024079, 0.027045, 0.034105, 0.048999, 0.082926, 0.17614, 0.46482", \
                        "0.024082, 0.027053, 0.034108, 0.048994, 0.082942, 0.17618, 0.46481", \
                        "0.024087, 0.027058, 0.034107, 0.048997, 0.082953, 0.17618, 0.46481", \
                        "0.024092, 0.027040, 0.034095, 0.049029, 0.082963, 0.17617, 0.46481", \
                        "0.024101, 0.027068, 0.034107, 0.049014, 0.082960, 0.17618, 0.46481", \
                        "0.024269, 0.027233, 0.034336, 0.049347, 0.083428, 0.17699, 0.46514", \
                        "0.024302, 0.027265, 0.034329, 0.049318, 0.083344, 0.17669, 0.46589");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033873, 0.035910, 0.041664, 0.057739, 0.10308, 0.23387, 0.61410", \
                        "0.033855, 0.035854, 0.041527, 0.057564, 0.10297, 0.23385, 0.61413", \
                        "0.034149, 0.036082, 0.041652, 0.057611, 0.10311, 0.23412, 0.61447", \
                        "0.035775, 0.037643, 0.043081, 0.058896, 0.10438, 0.23552, 0.61594", \
                        "0.040162, 0.041923, 0.047184, 0.062805, 0.10814, 0.23935, 0.61994", \
                        "0.050362, 0.051998, 0.057046, 0.072344, 0.11740, 0.24846, 0.62922", \
                        "0.073341, 0.074784, 0.079501, 0.094383, 0.13893, 0.26964, 0.65033");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.059211, 0.057291, 0.052015, 0.037053, -0.0071559, -0.13738, -0.51740", \
                        "0.057855, 0.055910, 0.050626, 0.035631, -0.0086106, -0.13880, -0.51878", \
                        "0.056903, 0.054972, 0.049678, 0.034683, -0.0095706, -0.13979, -0.51981", \
                        "0.056958, 0.055014, 0.049723, 0.034713, -0.0095480, -0.13977, -0.51979", \
                        "0.058051, 0.056122, 0.050817, 0.035787, -0.0084714, -0.13869, -0.51869", \
                        "0.060798, 0.058857, 0.053555, 0.038518, -0.0057628, -0.13597, -0.51595", \
                        "0.067634, 0.065670, 0.060382, 0.045317, 0.0010280, -0.12917, -0.50913");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032018, 0.036301, 0.048095, 0.080068, 0.16882, 0.42452, 1.1676", \
                        "0.036544, 0.040741, 0.052400, 0.084304, 0.17321, 0.42901, 1.1720", \
                        "0.045380, 0.049542, 0.061003, 0.092716, 0.18174, 0.43779, 1.1809", \
                        "0.057375, 0.061701, 0.073248, 0.10489, 0.19386, 0.45012, 1.1936", \
                        "0.070941, 0.076201, 0.088607, 0.12016, 0.20894, 0.46524, 1.2089", \
                        "0.081204, 0.088303, 0.10403, 0.13671, 0.22465, 0.48068, 1.2246", \
                        "0.079851, 0.089007, 0.10903, 0.14603, 0.23281, 0.48780, 1.2315");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18322, 0.18802, 0.19900, 0.22110, 0.26312, 0.35212, 0.58194", \
                        "0.18483, 0.18958, 0.20052, 0.22258, 0.26457, 0.35357, 0.58334", \
                        "0.19488, 0.19962, 0.21055, 0.23259, 0.27455, 0.36355, 0.59335", \
                        "0.22045, 0.22520, 0.23612, 0.25815, 0.30011, 0.38911, 0.61892", \
                        "0.26480, 0.26955, 0.28045, 0.30247, 0.34444, 0.43344, 0.66326", \
                        "0.33778, 0.34254, 0.35350, 0.37563, 0.41781, 0.50727, 0.73738", \
                        "0.47596, 0.48073, 0.49169, 0.51382, 0.55596, 0.64527, 0.87562");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.013932, 0.019021, 0.034017, 0.076868, 0.20205, 0.56775, 1.6333", \
                        "0.013908, 0.019064, 0.034044, 0.076959, 0.20207, 0.56798, 1.6332", \
                        "0.014552, 0.019473, 0.034170, 0.076887, 0.20211, 0.56801, 1.6330", \
                        "0.016606, 0.021111, 0.035115, 0.077279, 0.20214, 0.56798, 1.6333", \
                        "0.022008, 0.026083, 0.038293, 0.078212, 0.20252, 0.56812, 1.6331", \
                        "0.031893, 0.036621, 0.047373, 0.081598, 0.20267, 0.56824, 1.6334", \
                        "0.045962, 0.051521, 0.062788, 0.090098, 0.20353, 0.56874, 1.6340");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024079, 0.027045, 0.034105, 0.048999, 0.082926, 0.17614, 0.46482", \
                        "0.024082, 0.027053, 0.034108, 0.048994, 0.082942, 0.17618, 0.46481", \
                        "0.024087, 0.027058, 0.034107, 0.048997, 0.082953, 0.17618, 0.46481", \
                        "0.024092, 0.027040, 0.034095, 0.049029, 0.082963, 0.17617, 0.46481", \
                        "0.024101, 0.027068, 0.034107, 0.049014, 0.082960, 0.17618, 0.46481", \
                        "0.024269, 0.027233, 0.034336, 0.049347, 0.083428, 0.17699, 0.46514", \
                        "0.024302, 0.027265, 0.034329, 0.049318, 0.083344, 0.17669, 0.46589");
                }
            }
        }
    }
}
