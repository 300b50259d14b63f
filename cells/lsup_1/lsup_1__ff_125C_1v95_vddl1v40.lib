/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v40") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 2.1238;
        leakage_power () {
            value : 2.5958;
            when : "!A";
        }
        leakage_power () {
            value : 1.6518;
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
            capacitance : 0.0048828;
            rise_capacitance : 0.0048815;
            fall_capacitance : 0.0048840;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14604;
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
                    values ("0.050692, 0.057974, 0.076176, 0.12122, 0.23715, 0.54450, 1.3643", \
                        "0.056361, 0.063603, 0.081789, 0.12681, 0.24281, 0.55011, 1.3700", \
                        "0.070181, 0.077312, 0.095270, 0.14016, 0.25618, 0.56373, 1.3836", \
                        "0.10079, 0.10800, 0.12559, 0.16993, 0.28583, 0.59351, 1.4136", \
                        "0.15783, 0.16633, 0.18489, 0.22865, 0.34368, 0.65102, 1.4710", \
                        "0.26875, 0.27853, 0.29936, 0.34285, 0.45598, 0.76197, 1.5814", \
                        "0.48703, 0.49746, 0.51999, 0.56432, 0.67524, 0.97837, 1.7961");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20949, 0.21559, 0.22880, 0.25549, 0.30973, 0.43459, 0.75993", \
                        "0.21160, 0.21770, 0.23089, 0.25756, 0.31182, 0.43666, 0.76193", \
                        "0.22094, 0.22703, 0.24020, 0.26687, 0.32111, 0.44595, 0.77129", \
                        "0.24797, 0.25405, 0.26723, 0.29388, 0.34810, 0.47298, 0.79835", \
                        "0.30400, 0.31007, 0.32324, 0.34988, 0.40410, 0.52899, 0.85422", \
                        "0.38317, 0.38928, 0.40247, 0.42920, 0.48360, 0.60880, 0.93424", \
                        "0.49058, 0.49663, 0.50987, 0.53658, 0.59100, 0.71625, 1.0421");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023577, 0.031863, 0.053946, 0.11310, 0.27364, 0.70512, 1.8575", \
                        "0.023578, 0.031852, 0.053977, 0.11311, 0.27373, 0.70506, 1.8577", \
                        "0.023701, 0.031942, 0.054031, 0.11314, 0.27374, 0.70499, 1.8581", \
                        "0.026181, 0.033714, 0.054689, 0.11318, 0.27358, 0.70503, 1.8580", \
                        "0.033518, 0.040747, 0.059319, 0.11434, 0.27381, 0.70505, 1.8580", \
                        "0.042562, 0.050384, 0.067563, 0.11761, 0.27412, 0.70539, 1.8578", \
                        "0.049119, 0.057582, 0.075011, 0.12215, 0.27461, 0.70547, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024443, 0.028788, 0.038849, 0.061739, 0.11812, 0.27475, 0.71178", \
                        "0.024445, 0.028780, 0.038846, 0.061734, 0.11812, 0.27477, 0.71160", \
                        "0.024457, 0.028788, 0.038856, 0.061747, 0.11812, 0.27471, 0.71185", \
                        "0.024466, 0.028787, 0.038860, 0.061753, 0.11817, 0.27477, 0.71182", \
                        "0.024463, 0.028796, 0.038865, 0.061767, 0.11817, 0.27477, 0.71174", \
                        "0.024625, 0.028967, 0.039079, 0.062035, 0.11857, 0.27505, 0.71156", \
                        "0.024704, 0.029067, 0.039175, 0.062101, 0.11855, 0.27539, 0.71281");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031817, 0.033511, 0.037904, 0.049514, 0.079911, 0.16080, 0.37645", \
                        "0.031849, 0.033495, 0.037912, 0.049525, 0.079953, 0.16084, 0.37647", \
                        "0.032422, 0.034036, 0.038389, 0.049956, 0.080425, 0.16133, 0.37700", \
                        "0.034941, 0.036485, 0.040709, 0.052139, 0.082580, 0.16353, 0.37924", \
                        "0.041264, 0.042712, 0.046744, 0.057908, 0.088129, 0.16902, 0.38475", \
                        "0.054763, 0.056078, 0.059896, 0.070652, 0.10036, 0.18087, 0.39648", \
                        "0.081096, 0.082331, 0.085988, 0.096426, 0.12554, 0.20526, 0.42037");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048821, 0.047078, 0.042698, 0.031408, 0.0012571, -0.079442, -0.29503", \
                        "0.047942, 0.046194, 0.041805, 0.030506, 0.00036900, -0.080315, -0.29592", \
                        "0.047101, 0.045353, 0.040962, 0.029652, -0.00049702, -0.081202, -0.29678", \
                        "0.046615, 0.044865, 0.040466, 0.029160, -0.00099561, -0.081699, -0.29728", \
                        "0.047980, 0.046231, 0.041831, 0.030514, 0.00033643, -0.080348, -0.29590", \
                        "0.050956, 0.049198, 0.044784, 0.033444, 0.0032833, -0.077401, -0.29297", \
                        "0.056720, 0.054976, 0.050543, 0.039188, 0.0090379, -0.071644, -0.28715");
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
                    values ("0.050692, 0.057974, 0.076176, 0.12122, 0.23715, 0.54450, 1.3643", \
                        "0.056361, 0.063603, 0.081789, 0.12681, 0.24281, 0.55011, 1.3700", \
                        "0.070181, 0.077312, 0.095270, 0.14016, 0.25618, 0.56373, 1.3836", \
                        "0.10079, 0.10800, 0.12559, 0.16993, 0.28583, 0.59351, 1.4136", \
                        "0.15783, 0.16633, 0.18489, 0.22865, 0.34368, 0.65102, 1.4710", \
                        "0.26875, 0.27853, 0.29936, 0.34285, 0.45598, 0.76197, 1.5814", \
                        "0.48703, 0.49746, 0.51999, 0.56432, 0.67524, 0.97837, 1.7961");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20949, 0.21559, 0.22880, 0.25549, 0.30973, 0.43459, 0.75993", \
                        "0.21160, 0.21770, 0.23089, 0.25756, 0.31182, 0.43666, 0.76193", \
                        "0.22094, 0.22703, 0.24020, 0.26687, 0.32111, 0.44595, 0.77129", \
                        "0.24797, 0.25405, 0.26723, 0.29388, 0.34810, 0.47298, 0.79835", \
                        "0.30400, 0.31007, 0.32324, 0.34988, 0.40410, 0.52899, 0.85422", \
                        "0.38317, 0.38928, 0.40247, 0.42920, 0.48360, 0.60880, 0.93424", \
                        "0.49058, 0.49663, 0.50987, 0.53658, 0.59100, 0.71625, 1.0421");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023577, 0.031863, 0.053946, 0.11310, 0.27364, 0.70512, 1.8575", \
                        "0.023578, 0.031852, 0.053977, 0.11311, 0.27373, 0.70506, 1.8577", \
                        "0.023701, 0.031942, 0.054031, 0.11314, 0.27374, 0.70499, 1.8581", \
                        "0.026181, 0.033714, 0.054689, 0.11318, 0.27358, 0.70503, 1.8580", \
                        "0.033518, 0.040747, 0.059319, 0.11434, 0.27381, 0.70505, 1.8580", \
                        "0.042562, 0.050384, 0.067563, 0.11761, 0.27412, 0.70539, 1.8578", \
                        "0.049119, 0.057582, 0.075011, 0.12215, 0.27461, 0.70547, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024443, 0.028788, 0.038849, 0.061739, 0.11812, 0.27475, 0.71178", \
                        "0.024445, 0.028780, 0.038846, 0.061734, 0.11812, 0.27477, 0.71160", \
                        "0.024457, 0.028788, 0.038856, 0.061747, 0.11812, 0.27471, 0.71185", \
                        "0.024466, 0.028787, 0.038860, 0.061753, 0.11817, 0.27477, 0.71182", \
                        "0.024463, 0.028796, 0.038865, 0.061767, 0.11817, 0.27477, 0.71174", \
                        "0.024625, 0.028967, 0.039079, 0.062035, 0.11857, 0.27505, 0.71156", \
                        "0.024704, 0.029067, 0.039175, 0.062101, 0.11855, 0.27539, 0.71281");
                }
            }
        }
    }
}
