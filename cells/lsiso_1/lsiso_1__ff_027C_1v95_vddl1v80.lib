/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v80") {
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
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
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
        cell_leakage_power : 0.042143;
        leakage_power () {
            value : 0.042195;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.041625;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.042445;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.042307;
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
            capacitance : 0.0048977;
            rise_capacitance : 0.0048975;
            fall_capacitance : 0.0048978;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023722;
            rise_capacitance : 0.0023683;
            fall_capacitance : 0.0023762;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.070151;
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
                    values ("0.067935, 0.080688, 0.11321, 0.19726, 0.41836, 1.0066, 2.5764", \
                        "0.072192, 0.084847, 0.11736, 0.20164, 0.42293, 1.0113, 2.5811", \
                        "0.080758, 0.093309, 0.12572, 0.21026, 0.43200, 1.0206, 2.5906", \
                        "0.094802, 0.10724, 0.13935, 0.22375, 0.44585, 1.0349, 2.6052", \
                        "0.11608, 0.12831, 0.15994, 0.24390, 0.46594, 1.0554, 2.6260", \
                        "0.14771, 0.15991, 0.19085, 0.27348, 0.49467, 1.0841, 2.6550", \
                        "0.19106, 0.20386, 0.23432, 0.31515, 0.53399, 1.1219, 2.6926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18327, 0.18899, 0.20170, 0.22758, 0.28073, 0.40378, 0.72329", \
                        "0.18450, 0.19023, 0.20292, 0.22880, 0.28196, 0.40502, 0.72451", \
                        "0.19379, 0.19950, 0.21217, 0.23802, 0.29118, 0.41424, 0.73372", \
                        "0.21883, 0.22454, 0.23718, 0.26301, 0.31616, 0.43922, 0.75874", \
                        "0.26070, 0.26641, 0.27903, 0.30488, 0.35803, 0.48108, 0.80057", \
                        "0.32578, 0.33149, 0.34421, 0.37020, 0.42369, 0.54744, 0.86741", \
                        "0.44507, 0.45085, 0.46367, 0.48986, 0.54362, 0.66741, 0.98801");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058715, 0.075070, 0.11909, 0.23661, 0.55077, 1.3897, 3.6301", \
                        "0.058686, 0.074986, 0.11903, 0.23655, 0.55084, 1.3898, 3.6301", \
                        "0.058733, 0.075040, 0.11906, 0.23668, 0.55071, 1.3896, 3.6299", \
                        "0.059379, 0.075656, 0.11933, 0.23677, 0.55076, 1.3898, 3.6301", \
                        "0.061315, 0.076877, 0.11995, 0.23703, 0.55086, 1.3897, 3.6300", \
                        "0.067286, 0.081181, 0.12131, 0.23724, 0.55136, 1.3898, 3.6302", \
                        "0.076015, 0.088266, 0.12500, 0.23771, 0.55139, 1.3902, 3.6302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028174, 0.032219, 0.041871, 0.064511, 0.12120, 0.27763, 0.71281", \
                        "0.028158, 0.032206, 0.041874, 0.064491, 0.12122, 0.27761, 0.71255", \
                        "0.028146, 0.032231, 0.041880, 0.064507, 0.12122, 0.27759, 0.71230", \
                        "0.028144, 0.032196, 0.041886, 0.064510, 0.12126, 0.27765, 0.71260", \
                        "0.028245, 0.032279, 0.041947, 0.064524, 0.12120, 0.27780, 0.71280", \
                        "0.028414, 0.032494, 0.042220, 0.064951, 0.12189, 0.27853, 0.71243", \
                        "0.028804, 0.032884, 0.042658, 0.065435, 0.12234, 0.27879, 0.71423");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027771, 0.029482, 0.033912, 0.045404, 0.075748, 0.15651, 0.37152", \
                        "0.027778, 0.029478, 0.033907, 0.045427, 0.075808, 0.15659, 0.37160", \
                        "0.028220, 0.029899, 0.034313, 0.045872, 0.076315, 0.15714, 0.37217", \
                        "0.029865, 0.031507, 0.035871, 0.047409, 0.077915, 0.15880, 0.37388", \
                        "0.034164, 0.035760, 0.040036, 0.051486, 0.081966, 0.16293, 0.37811", \
                        "0.044124, 0.045681, 0.049841, 0.061108, 0.091443, 0.17240, 0.38772", \
                        "0.066133, 0.067618, 0.071650, 0.082686, 0.11270, 0.19346, 0.40893");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047828, 0.046320, 0.042262, 0.031179, 0.0010961, -0.079582, -0.29516", \
                        "0.046615, 0.045095, 0.041028, 0.029941, -0.00013485, -0.080808, -0.29638", \
                        "0.045674, 0.044151, 0.040071, 0.028970, -0.0011091, -0.081776, -0.29734", \
                        "0.045726, 0.044196, 0.040108, 0.028997, -0.0010836, -0.081748, -0.29731", \
                        "0.046775, 0.045241, 0.041142, 0.030032, -0.000040371, -0.080681, -0.29624", \
                        "0.049370, 0.047829, 0.043730, 0.032620, 0.0025397, -0.078099, -0.29363", \
                        "0.056379, 0.054845, 0.050741, 0.039630, 0.0095785, -0.071053, -0.28659");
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
                    values ("0.067935, 0.080688, 0.11321, 0.19726, 0.41836, 1.0066, 2.5764", \
                        "0.072192, 0.084847, 0.11736, 0.20164, 0.42293, 1.0113, 2.5811", \
                        "0.080758, 0.093309, 0.12572, 0.21026, 0.43200, 1.0206, 2.5906", \
                        "0.094802, 0.10724, 0.13935, 0.22375, 0.44585, 1.0349, 2.6052", \
                        "0.11608, 0.12831, 0.15994, 0.24390, 0.46594, 1.0554, 2.6260", \
                        "0.14771, 0.15991, 0.19085, 0.27348, 0.49467, 1.0841, 2.6550", \
                        "0.19106, 0.20386, 0.23432, 0.31515, 0.53399, 1.1219, 2.6926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18327, 0.18899, 0.20170, 0.22758, 0.28073, 0.40378, 0.72329", \
                        "0.18450, 0.19023, 0.20292, 0.22880, 0.28196, 0.40502, 0.72451", \
                        "0.19379, 0.19950, 0.21217, 0.23802, 0.29118, 0.41424, 0.73372", \
                        "0.21883, 0.22454, 0.23718, 0.26301, 0.31616, 0.43922, 0.75874", \
                        "0.26070, 0.26641, 0.27903, 0.30488, 0.35803, 0.48108, 0.80057", \
                        "0.32578, 0.33149, 0.34421, 0.37020, 0.42369, 0.54744, 0.86741", \
                        "0.44507, 0.45085, 0.46367, 0.48986, 0.54362, 0.66741, 0.98801");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058715, 0.075070, 0.11909, 0.23661, 0.55077, 1.3897, 3.6301", \
                        "0.058686, 0.074986, 0.11903, 0.23655, 0.55084, 1.3898, 3.6301", \
                        "0.058733, 0.075040, 0.11906, 0.23668, 0.55071, 1.3896, 3.6299", \
                        "0.059379, 0.075656, 0.11933, 0.23677, 0.55076, 1.3898, 3.6301", \
                        "0.061315, 0.076877, 0.11995, 0.23703, 0.55086, 1.3897, 3.6300", \
                        "0.067286, 0.081181, 0.12131, 0.23724, 0.55136, 1.3898, 3.6302", \
                        "0.076015, 0.088266, 0.12500, 0.23771, 0.55139, 1.3902, 3.6302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028174, 0.032219, 0.041871, 0.064511, 0.12120, 0.27763, 0.71281", \
                        "0.028158, 0.032206, 0.041874, 0.064491, 0.12122, 0.27761, 0.71255", \
                        "0.028146, 0.032231, 0.041880, 0.064507, 0.12122, 0.27759, 0.71230", \
                        "0.028144, 0.032196, 0.041886, 0.064510, 0.12126, 0.27765, 0.71260", \
                        "0.028245, 0.032279, 0.041947, 0.064524, 0.12120, 0.27780, 0.71280", \
                        "0.028414, 0.032494, 0.042220, 0.064951, 0.12189, 0.27853, 0.71243", \
                        "0.028804, 0.032884, 0.042658, 0.065435, 0.12234, 0.27879, 0.71423");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063271, 0.075730, 0.10787, 0.19153, 0.41247, 1.0006, 2.5704", \
                        "0.066723, 0.079059, 0.11127, 0.19547, 0.41688, 1.0053, 2.5753", \
                        "0.075686, 0.087796, 0.11975, 0.20394, 0.42589, 1.0149, 2.5851", \
                        "0.094433, 0.10757, 0.13947, 0.22327, 0.44532, 1.0349, 2.6056", \
                        "0.12529, 0.14203, 0.18128, 0.26966, 0.49119, 1.0809, 2.6522", \
                        "0.18853, 0.20928, 0.25850, 0.36724, 0.60189, 1.1898, 2.7604", \
                        "0.31958, 0.34592, 0.40796, 0.54550, 0.83500, 1.4496, 3.0154");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016380, 0.019153, 0.026113, 0.043643, 0.089156, 0.20975, 0.53093", \
                        "0.020715, 0.023317, 0.030139, 0.047646, 0.093167, 0.21377, 0.53496", \
                        "0.027878, 0.031527, 0.039703, 0.057248, 0.10269, 0.22325, 0.54440", \
                        "0.034532, 0.039995, 0.052327, 0.077284, 0.12508, 0.24534, 0.56637", \
                        "0.035719, 0.043776, 0.062123, 0.099821, 0.16974, 0.29688, 0.61722", \
                        "0.017826, 0.029640, 0.056814, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053214, -0.035982, 0.0040134, 0.087255, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057912, 0.074541, 0.11885, 0.23652, 0.55071, 1.3897, 3.6299", \
                        "0.057870, 0.074546, 0.11873, 0.23673, 0.55074, 1.3897, 3.6301", \
                        "0.058034, 0.074549, 0.11878, 0.23668, 0.55084, 1.3897, 3.6300", \
                        "0.065724, 0.080140, 0.12097, 0.23667, 0.55085, 1.3896, 3.6300", \
                        "0.089521, 0.10416, 0.14112, 0.24536, 0.55070, 1.3897, 3.6300", \
                        "0.12726, 0.14431, 0.18767, 0.29267, 0.57025, 1.3898, 3.6302", \
                        "0.19728, 0.21573, 0.26467, 0.38822, 0.67488, 1.4260, 3.6302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014064, 0.017429, 0.026186, 0.049355, 0.11134, 0.27676, 0.71762", \
                        "0.015112, 0.018002, 0.026156, 0.049322, 0.11129, 0.27680, 0.71769", \
                        "0.021997, 0.024675, 0.031047, 0.050917, 0.11133, 0.27661, 0.71775", \
                        "0.034698, 0.038474, 0.047217, 0.065710, 0.11637, 0.27675, 0.71762", \
                        "0.057112, 0.062649, 0.075334, 0.10143, 0.15218, 0.28676, 0.71766", \
                        "0.098375, 0.10678, 0.12532, 0.16300, 0.23439, 0.36787, 0.73459", \
                        "0.17750, 0.19070, 0.21866, 0.27368, 0.37606, 0.56280, 0.90706");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013747, 0.015430, 0.019813, 0.031261, 0.061587, 0.14235, 0.35734", \
                        "0.013515, 0.015186, 0.019586, 0.031107, 0.061507, 0.14231, 0.35733", \
                        "0.013344, 0.014986, 0.019347, 0.030876, 0.061357, 0.14224, 0.35731", \
                        "0.013221, 0.014845, 0.019165, 0.030633, 0.061128, 0.14210, 0.35726", \
                        "0.013532, 0.015085, 0.019286, 0.030606, 0.060958, 0.14191, 0.35718", \
                        "0.015840, 0.017192, 0.021026, 0.031830, 0.061591, 0.14209, 0.35722", \
                        "0.022685, 0.023725, 0.026936, 0.036773, 0.065249, 0.14427, 0.35831");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00054427, -0.0010352, -0.0052619, -0.016571, -0.046791, -0.12751, -0.34308", \
                        "0.00039479, -0.0011729, -0.0053814, -0.016670, -0.046878, -0.12759, -0.34316", \
                        "0.00024432, -0.0013149, -0.0055025, -0.016761, -0.046944, -0.12764, -0.34320", \
                        "0.00024101, -0.0013369, -0.0055433, -0.016804, -0.046976, -0.12767, -0.34322", \
                        "0.00090739, -0.00075426, -0.0051080, -0.016540, -0.046834, -0.12759, -0.34319", \
                        "0.0034793, 0.0016878, -0.0029775, -0.014956, -0.045862, -0.12707, -0.34292", \
                        "0.010672, 0.0087032, 0.0036106, -0.0092912, -0.041738, -0.12459, -0.34160");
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
                    values ("0.063271, 0.075730, 0.10787, 0.19153, 0.41247, 1.0006, 2.5704", \
                        "0.066723, 0.079059, 0.11127, 0.19547, 0.41688, 1.0053, 2.5753", \
                        "0.075686, 0.087796, 0.11975, 0.20394, 0.42589, 1.0149, 2.5851", \
                        "0.094433, 0.10757, 0.13947, 0.22327, 0.44532, 1.0349, 2.6056", \
                        "0.12529, 0.14203, 0.18128, 0.26966, 0.49119, 1.0809, 2.6522", \
                        "0.18853, 0.20928, 0.25850, 0.36724, 0.60189, 1.1898, 2.7604", \
                        "0.31958, 0.34592, 0.40796, 0.54550, 0.83500, 1.4496, 3.0154");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016380, 0.019153, 0.026113, 0.043643, 0.089156, 0.20975, 0.53093", \
                        "0.020715, 0.023317, 0.030139, 0.047646, 0.093167, 0.21377, 0.53496", \
                        "0.027878, 0.031527, 0.039703, 0.057248, 0.10269, 0.22325, 0.54440", \
                        "0.034532, 0.039995, 0.052327, 0.077284, 0.12508, 0.24534, 0.56637", \
                        "0.035719, 0.043776, 0.062123, 0.099821, 0.16974, 0.29688, 0.61722", \
                        "0.017826, 0.029640, 0.056814, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053214, -0.035982, 0.0040134, 0.087255, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057912, 0.074541, 0.11885, 0.23652, 0.55071, 1.3897, 3.6299", \
                        "0.057870, 0.074546, 0.11873, 0.23673, 0.55074, 1.3897, 3.6301", \
                        "0.058034, 0.074549, 0.11878, 0.23668, 0.55084, 1.3897, 3.6300", \
                        "0.065724, 0.080140, 0.12097, 0.23667, 0.55085, 1.3896, 3.6300", \
                        "0.089521, 0.10416, 0.14112, 0.24536, 0.55070, 1.3897, 3.6300", \
                        "0.12726, 0.14431, 0.18767, 0.29267, 0.57025, 1.3898, 3.6302", \
                        "0.19728, 0.21573, 0.26467, 0.38822, 0.67488, 1.4260, 3.6302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014064, 0.017429, 0.026186, 0.049355, 0.11134, 0.27676, 0.71762", \
                        "0.015112, 0.018002, 0.026156, 0.049322, 0.11129, 0.27680, 0.71769", \
                        "0.021997, 0.024675, 0.031047, 0.050917, 0.11133, 0.27661, 0.71775", \
                        "0.034698, 0.038474, 0.047217, 0.065710, 0.11637, 0.27675, 0.71762", \
                        "0.057112, 0.062649, 0.075334, 0.10143, 0.15218, 0.28676, 0.71766", \
                        "0.098375, 0.10678, 0.12532, 0.16300, 0.23439, 0.36787, 0.73459", \
                        "0.17750, 0.19070, 0.21866, 0.27368, 0.37606, 0.56280, 0.90706");
                }
            }
        }
    }
}
