/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v80") {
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
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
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
        cell_leakage_power : 0.34775;
        leakage_power () {
            value : 0.35116;
            when : "!A";
        }
        leakage_power () {
            value : 0.34434;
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
            capacitance : 0.0048690;
            rise_capacitance : 0.0048693;
            fall_capacitance : 0.0048688;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22925;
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
                    values ("0.051903, 0.057562, 0.072393, 0.11025, 0.21232, 0.50566, 1.3587", \
                        "0.056725, 0.062365, 0.077122, 0.11500, 0.21713, 0.51056, 1.3635", \
                        "0.067852, 0.073364, 0.087962, 0.12583, 0.22817, 0.52174, 1.3747", \
                        "0.087562, 0.093257, 0.10806, 0.14587, 0.24832, 0.54209, 1.3952", \
                        "0.11585, 0.12217, 0.13775, 0.17611, 0.27884, 0.57277, 1.4260", \
                        "0.15322, 0.16119, 0.17933, 0.21903, 0.32121, 0.61541, 1.4689", \
                        "0.19990, 0.20973, 0.23237, 0.27596, 0.37736, 0.67034, 1.5238");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26089, 0.26752, 0.28328, 0.31692, 0.38507, 0.53732, 0.94530", \
                        "0.26127, 0.26790, 0.28364, 0.31728, 0.38543, 0.53767, 0.94584", \
                        "0.26881, 0.27539, 0.29110, 0.32467, 0.39280, 0.54503, 0.95317", \
                        "0.29150, 0.29810, 0.31379, 0.34734, 0.41542, 0.56766, 0.97570", \
                        "0.32972, 0.33631, 0.35202, 0.38551, 0.45357, 0.60580, 1.0139", \
                        "0.38784, 0.39445, 0.41026, 0.44406, 0.51266, 0.66552, 1.0738", \
                        "0.49204, 0.49874, 0.51465, 0.54865, 0.61756, 0.77099, 1.1808");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023422, 0.029593, 0.047208, 0.097227, 0.24502, 0.67945, 1.9462", \
                        "0.023427, 0.029591, 0.047181, 0.097268, 0.24500, 0.67921, 1.9462", \
                        "0.023544, 0.029688, 0.047224, 0.097275, 0.24501, 0.67923, 1.9461", \
                        "0.025700, 0.031624, 0.048521, 0.097588, 0.24476, 0.67948, 1.9461", \
                        "0.030994, 0.036420, 0.052229, 0.099594, 0.24565, 0.67925, 1.9462", \
                        "0.041653, 0.047297, 0.061314, 0.10355, 0.24647, 0.67997, 1.9463", \
                        "0.057002, 0.063557, 0.077873, 0.11337, 0.24781, 0.68073, 1.9468");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037828, 0.042166, 0.053100, 0.078784, 0.14257, 0.32511, 0.88471", \
                        "0.037818, 0.042199, 0.053071, 0.078806, 0.14269, 0.32510, 0.88471", \
                        "0.037804, 0.042154, 0.053099, 0.078748, 0.14255, 0.32513, 0.88474", \
                        "0.037790, 0.042160, 0.053067, 0.078808, 0.14265, 0.32511, 0.88489", \
                        "0.037718, 0.042127, 0.052972, 0.078731, 0.14253, 0.32507, 0.88449", \
                        "0.038219, 0.042579, 0.053599, 0.079521, 0.14367, 0.32576, 0.88477", \
                        "0.038790, 0.043236, 0.054232, 0.080137, 0.14419, 0.32694, 0.88676");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028234, 0.029934, 0.034769, 0.048308, 0.086757, 0.19814, 0.52210", \
                        "0.028139, 0.029824, 0.034644, 0.048188, 0.086662, 0.19806, 0.52202", \
                        "0.028287, 0.029927, 0.034673, 0.048220, 0.086786, 0.19823, 0.52223", \
                        "0.029488, 0.031064, 0.035695, 0.049168, 0.087804, 0.19936, 0.52339", \
                        "0.033093, 0.034575, 0.039052, 0.052333, 0.090922, 0.20255, 0.52668", \
                        "0.041748, 0.043120, 0.047371, 0.060333, 0.098665, 0.21024, 0.53448", \
                        "0.061112, 0.062326, 0.066280, 0.078769, 0.11651, 0.22768, 0.55189");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.050958, 0.049253, 0.044567, 0.031514, -0.0063705, -0.11742, -0.44128", \
                        "0.049901, 0.048193, 0.043506, 0.030453, -0.0074439, -0.11849, -0.44234", \
                        "0.048894, 0.047185, 0.042484, 0.029418, -0.0084875, -0.11953, -0.44338", \
                        "0.048661, 0.046949, 0.042250, 0.029170, -0.0087470, -0.11980, -0.44363", \
                        "0.049454, 0.047751, 0.043058, 0.029966, -0.0079595, -0.11898, -0.44281", \
                        "0.052002, 0.050284, 0.045579, 0.032471, -0.0054766, -0.11651, -0.44029", \
                        "0.059725, 0.058005, 0.053280, 0.040158, 0.0022081, -0.10883, -0.43264");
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
                    values ("0.051903, 0.057562, 0.072393, 0.11025, 0.21232, 0.50566, 1.3587", \
                        "0.056725, 0.062365, 0.077122, 0.11500, 0.21713, 0.51056, 1.3635", \
                        "0.067852, 0.073364, 0.087962, 0.12583, 0.22817, 0.52174, 1.3747", \
                        "0.087562, 0.093257, 0.10806, 0.14587, 0.24832, 0.54209, 1.3952", \
                        "0.11585, 0.12217, 0.13775, 0.17611, 0.27884, 0.57277, 1.4260", \
                        "0.15322, 0.16119, 0.17933, 0.21903, 0.32121, 0.61541, 1.4689", \
                        "0.19990, 0.20973, 0.23237, 0.27596, 0.37736, 0.67034, 1.5238");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26089, 0.26752, 0.28328, 0.31692, 0.38507, 0.53732, 0.94530", \
                        "0.26127, 0.26790, 0.28364, 0.31728, 0.38543, 0.53767, 0.94584", \
                        "0.26881, 0.27539, 0.29110, 0.32467, 0.39280, 0.54503, 0.95317", \
                        "0.29150, 0.29810, 0.31379, 0.34734, 0.41542, 0.56766, 0.97570", \
                        "0.32972, 0.33631, 0.35202, 0.38551, 0.45357, 0.60580, 1.0139", \
                        "0.38784, 0.39445, 0.41026, 0.44406, 0.51266, 0.66552, 1.0738", \
                        "0.49204, 0.49874, 0.51465, 0.54865, 0.61756, 0.77099, 1.1808");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023422, 0.029593, 0.047208, 0.097227, 0.24502, 0.67945, 1.9462", \
                        "0.023427, 0.029591, 0.047181, 0.097268, 0.24500, 0.67921, 1.9462", \
                        "0.023544, 0.029688, 0.047224, 0.097275, 0.24501, 0.67923, 1.9461", \
                        "0.025700, 0.031624, 0.048521, 0.097588, 0.24476, 0.67948, 1.9461", \
                        "0.030994, 0.036420, 0.052229, 0.099594, 0.24565, 0.67925, 1.9462", \
                        "0.041653, 0.047297, 0.061314, 0.10355, 0.24647, 0.67997, 1.9463", \
                        "0.057002, 0.063557, 0.077873, 0.11337, 0.24781, 0.68073, 1.9468");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037828, 0.042166, 0.053100, 0.078784, 0.14257, 0.32511, 0.88471", \
                        "0.037818, 0.042199, 0.053071, 0.078806, 0.14269, 0.32510, 0.88471", \
                        "0.037804, 0.042154, 0.053099, 0.078748, 0.14255, 0.32513, 0.88474", \
                        "0.037790, 0.042160, 0.053067, 0.078808, 0.14265, 0.32511, 0.88489", \
                        "0.037718, 0.042127, 0.052972, 0.078731, 0.14253, 0.32507, 0.88449", \
                        "0.038219, 0.042579, 0.053599, 0.079521, 0.14367, 0.32576, 0.88477", \
                        "0.038790, 0.043236, 0.054232, 0.080137, 0.14419, 0.32694, 0.88676");
                }
            }
        }
    }
}
