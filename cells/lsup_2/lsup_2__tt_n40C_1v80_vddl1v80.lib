/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.027477;
        leakage_power () {
            value : 0.028767;
            when : "!A";
        }
        leakage_power () {
            value : 0.026188;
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
            capacitance : 0.0046928;
            rise_capacitance : 0.0046930;
            fall_capacitance : 0.0046926;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.19676;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052225, 0.058588, 0.075485, 0.11972, 0.24306, 0.59934, 1.6357", \
                        "0.057455, 0.063778, 0.080586, 0.12486, 0.24831, 0.60463, 1.6409", \
                        "0.069359, 0.075593, 0.092269, 0.13657, 0.26030, 0.61676, 1.6532", \
                        "0.091079, 0.097386, 0.11417, 0.15840, 0.28231, 0.63913, 1.6757", \
                        "0.12632, 0.13284, 0.14986, 0.19435, 0.31851, 0.67551, 1.7124", \
                        "0.18454, 0.19189, 0.20978, 0.25438, 0.37831, 0.73585, 1.7728", \
                        "0.28337, 0.29286, 0.31352, 0.35894, 0.48224, 0.83955, 1.8771");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28234, 0.28896, 0.30377, 0.33350, 0.39165, 0.51842, 0.85043", \
                        "0.28374, 0.29030, 0.30510, 0.33482, 0.39298, 0.51975, 0.85179", \
                        "0.29435, 0.30085, 0.31561, 0.34526, 0.40337, 0.53016, 0.86219", \
                        "0.32661, 0.33316, 0.34790, 0.37753, 0.43560, 0.56239, 0.89442", \
                        "0.39654, 0.40308, 0.41780, 0.44742, 0.50548, 0.63228, 0.96432", \
                        "0.52168, 0.52829, 0.54313, 0.57284, 0.63095, 0.75770, 1.0898", \
                        "0.74243, 0.74900, 0.76381, 0.79353, 0.85179, 0.97897, 1.3121");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024057, 0.031167, 0.051601, 0.11034, 0.28333, 0.78961, 2.2644", \
                        "0.024056, 0.031217, 0.051632, 0.11034, 0.28347, 0.78961, 2.2642", \
                        "0.024122, 0.031159, 0.051585, 0.11031, 0.28350, 0.78939, 2.2640", \
                        "0.025135, 0.032175, 0.052122, 0.11028, 0.28348, 0.78941, 2.2643", \
                        "0.027631, 0.034268, 0.053657, 0.11139, 0.28376, 0.78952, 2.2644", \
                        "0.034586, 0.040172, 0.057309, 0.11244, 0.28420, 0.78995, 2.2643", \
                        "0.047880, 0.052418, 0.066094, 0.11528, 0.28459, 0.79049, 2.2649");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036599, 0.040042, 0.048486, 0.068557, 0.11898, 0.26115, 0.69591", \
                        "0.036586, 0.040056, 0.048462, 0.068549, 0.11900, 0.26114, 0.69587", \
                        "0.036691, 0.040066, 0.048451, 0.068548, 0.11901, 0.26112, 0.69605", \
                        "0.036553, 0.040040, 0.048473, 0.068551, 0.11899, 0.26113, 0.69605", \
                        "0.036580, 0.040007, 0.048417, 0.068541, 0.11901, 0.26115, 0.69602", \
                        "0.036942, 0.040425, 0.048821, 0.068802, 0.11910, 0.26112, 0.69614", \
                        "0.036878, 0.040230, 0.048716, 0.068861, 0.11949, 0.26196, 0.69702");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026287, 0.028001, 0.032824, 0.046297, 0.084677, 0.19604, 0.51998", \
                        "0.026232, 0.027926, 0.032721, 0.046205, 0.084620, 0.19600, 0.51995", \
                        "0.026235, 0.027898, 0.032650, 0.046154, 0.084663, 0.19611, 0.52008", \
                        "0.026983, 0.028623, 0.033323, 0.046801, 0.085380, 0.19692, 0.52095", \
                        "0.029292, 0.030895, 0.035543, 0.048949, 0.087556, 0.19919, 0.52329", \
                        "0.034888, 0.036435, 0.040995, 0.054307, 0.092858, 0.20454, 0.52877", \
                        "0.047270, 0.048755, 0.053209, 0.066399, 0.10484, 0.21649, 0.54082");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.045704, 0.044253, 0.039982, 0.027340, -0.010344, -0.12134, -0.44518", \
                        "0.044707, 0.043239, 0.038965, 0.026315, -0.011374, -0.12237, -0.44621", \
                        "0.043775, 0.042305, 0.038019, 0.025356, -0.012345, -0.12334, -0.44718", \
                        "0.043140, 0.041670, 0.037384, 0.024711, -0.013002, -0.12400, -0.44783", \
                        "0.043265, 0.041798, 0.037509, 0.024836, -0.012877, -0.12387, -0.44770", \
                        "0.043944, 0.042477, 0.038183, 0.025509, -0.012224, -0.12321, -0.44702", \
                        "0.045728, 0.044247, 0.039958, 0.027267, -0.010462, -0.12145, -0.44527");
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
                    values ("0.052225, 0.058588, 0.075485, 0.11972, 0.24306, 0.59934, 1.6357", \
                        "0.057455, 0.063778, 0.080586, 0.12486, 0.24831, 0.60463, 1.6409", \
                        "0.069359, 0.075593, 0.092269, 0.13657, 0.26030, 0.61676, 1.6532", \
                        "0.091079, 0.097386, 0.11417, 0.15840, 0.28231, 0.63913, 1.6757", \
                        "0.12632, 0.13284, 0.14986, 0.19435, 0.31851, 0.67551, 1.7124", \
                        "0.18454, 0.19189, 0.20978, 0.25438, 0.37831, 0.73585, 1.7728", \
                        "0.28337, 0.29286, 0.31352, 0.35894, 0.48224, 0.83955, 1.8771");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28234, 0.28896, 0.30377, 0.33350, 0.39165, 0.51842, 0.85043", \
                        "0.28374, 0.29030, 0.30510, 0.33482, 0.39298, 0.51975, 0.85179", \
                        "0.29435, 0.30085, 0.31561, 0.34526, 0.40337, 0.53016, 0.86219", \
                        "0.32661, 0.33316, 0.34790, 0.37753, 0.43560, 0.56239, 0.89442", \
                        "0.39654, 0.40308, 0.41780, 0.44742, 0.50548, 0.63228, 0.96432", \
                        "0.52168, 0.52829, 0.54313, 0.57284, 0.63095, 0.75770, 1.0898", \
                        "0.74243, 0.74900, 0.76381, 0.79353, 0.85179, 0.97897, 1.3121");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024057, 0.031167, 0.051601, 0.11034, 0.28333, 0.78961, 2.2644", \
                        "0.024056, 0.031217, 0.051632, 0.11034, 0.28347, 0.78961, 2.2642", \
                        "0.024122, 0.031159, 0.051585, 0.11031, 0.28350, 0.78939, 2.2640", \
                        "0.025135, 0.032175, 0.052122, 0.11028, 0.28348, 0.78941, 2.2643", \
                        "0.027631, 0.034268, 0.053657, 0.11139, 0.28376, 0.78952, 2.2644", \
                        "0.034586, 0.040172, 0.057309, 0.11244, 0.28420, 0.78995, 2.2643", \
                        "0.047880, 0.052418, 0.066094, 0.11528, 0.28459, 0.79049, 2.2649");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036599, 0.040042, 0.048486, 0.068557, 0.11898, 0.26115, 0.69591", \
                        "0.036586, 0.040056, 0.048462, 0.068549, 0.11900, 0.26114, 0.69587", \
                        "0.036691, 0.040066, 0.048451, 0.068548, 0.11901, 0.26112, 0.69605", \
                        "0.036553, 0.040040, 0.048473, 0.068551, 0.11899, 0.26113, 0.69605", \
                        "0.036580, 0.040007, 0.048417, 0.068541, 0.11901, 0.26115, 0.69602", \
                        "0.036942, 0.040425, 0.048821, 0.068802, 0.11910, 0.26112, 0.69614", \
                        "0.036878, 0.040230, 0.048716, 0.068861, 0.11949, 0.26196, 0.69702");
                }
            }
        }
    }
}
