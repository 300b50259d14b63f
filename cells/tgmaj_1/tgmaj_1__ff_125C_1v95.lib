/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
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
        cell_leakage_power : 0.040095;
        leakage_power () {
            value : 0.080179;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.080179;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.049137;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.031062;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.031062;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.049137;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : -0.000000054123;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000027062;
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
            capacitance : 0.0041911;
            rise_capacitance : 0.0041914;
            fall_capacitance : 0.0041908;
            max_transition : 0.90630;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0043090;
            rise_capacitance : 0.0043091;
            fall_capacitance : 0.0043089;
            max_transition : 0.90641;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0020856;
            rise_capacitance : 0.0020847;
            fall_capacitance : 0.0020866;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0021488;
            rise_capacitance : 0.0021499;
            fall_capacitance : 0.0021478;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.10023;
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
                    values ("0.010614, 0.013602, 0.022181, 0.046166, 0.11123, 0.28539, 0.75091", \
                        "0.012600, 0.015778, 0.023346, 0.045746, 0.10985, 0.28359, 0.74899", \
                        "0.014288, 0.018275, 0.027935, 0.048917, 0.10864, 0.28039, 0.74487", \
                        "0.015485, 0.019916, 0.031379, 0.058652, 0.11527, 0.27684, 0.73682", \
                        "0.016370, 0.021129, 0.033589, 0.065133, 0.13836, 0.28833, 0.72648", \
                        "0.016930, 0.021986, 0.035114, 0.068918, 0.15390, 0.34566, 0.74364", \
                        "0.017271, 0.022533, 0.036341, 0.071983, 0.16241, 0.38816, 0.88327");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010108, 0.012545, 0.019178, 0.037228, 0.085721, 0.21536, 0.56165", \
                        "0.013244, 0.016025, 0.022430, 0.039912, 0.088065, 0.21756, 0.56362", \
                        "0.016334, 0.020385, 0.029438, 0.047695, 0.094213, 0.22289, 0.56877", \
                        "0.018498, 0.023740, 0.036297, 0.062784, 0.11202, 0.23683, 0.58083", \
                        "0.019179, 0.025164, 0.040534, 0.076289, 0.14775, 0.27661, 0.61231", \
                        "0.018499, 0.024601, 0.041141, 0.083749, 0.18008, 0.36513, 0.70049", \
                        "0.017952, 0.023722, 0.039492, 0.083523, 0.19807, 0.45002, 0.91931");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026682, 0.033778, 0.053988, 0.11114, 0.26541, 0.67692, 1.7759", \
                        "0.036607, 0.042440, 0.060025, 0.11276, 0.26524, 0.67693, 1.7760", \
                        "0.065669, 0.069524, 0.082613, 0.12754, 0.26833, 0.67682, 1.7759", \
                        "0.13650, 0.14051, 0.14981, 0.18160, 0.30115, 0.68139, 1.7759", \
                        "0.29580, 0.30047, 0.31250, 0.33940, 0.42313, 0.74954, 1.7813", \
                        "0.66332, 0.66760, 0.67966, 0.71239, 0.78500, 1.0181, 1.9166", \
                        "1.5123, 1.5163, 1.5272, 1.5585, 1.6456, 1.8348, 2.4987");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013172, 0.016644, 0.026776, 0.055347, 0.13193, 0.33610, 0.88209", \
                        "0.019941, 0.021948, 0.029702, 0.055656, 0.13193, 0.33627, 0.88160", \
                        "0.045258, 0.044715, 0.046008, 0.063653, 0.13245, 0.33609, 0.88185", \
                        "0.11159, 0.10908, 0.10520, 0.10482, 0.15000, 0.33684, 0.88163", \
                        "0.27072, 0.26723, 0.25874, 0.24484, 0.24324, 0.37180, 0.88204", \
                        "0.63895, 0.63527, 0.62560, 0.60183, 0.56382, 0.57071, 0.94549", \
                        "1.4881, 1.4843, 1.4744, 1.4483, 1.3850, 1.2928, 1.3582");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046425, -0.0062296, -0.010470, -0.021793, -0.052029, -0.13276, -0.34836", \
                        "-0.0046433, -0.0062308, -0.010471, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046433, -0.0062314, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046438, -0.0062316, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046434, -0.0062330, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836", \
                        "-0.0046440, -0.0062320, -0.010472, -0.021795, -0.052029, -0.13277, -0.34836", \
                        "-0.0046444, -0.0062323, -0.010472, -0.021794, -0.052029, -0.13277, -0.34836");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0027450, 0.0011557, -0.0030840, -0.014407, -0.044640, -0.12538, -0.34097", \
                        "0.0027454, 0.0011572, -0.0030830, -0.014405, -0.044639, -0.12538, -0.34097", \
                        "0.0027461, 0.0011581, -0.0030824, -0.014405, -0.044639, -0.12538, -0.34097", \
                        "0.0027461, 0.0011583, -0.0030819, -0.014404, -0.044639, -0.12538, -0.34097", \
                        "0.0027457, 0.0011573, -0.0030823, -0.014404, -0.044639, -0.12538, -0.34097", \
                        "0.0027462, 0.0011587, -0.0030818, -0.014405, -0.044639, -0.12537, -0.34097", \
                        "0.0027469, 0.0011591, -0.0030817, -0.014404, -0.044639, -0.12538, -0.34097");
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
                    values ("0.010614, 0.013597, 0.022181, 0.046164, 0.11123, 0.28539, 0.75091", \
                        "0.012595, 0.015778, 0.023346, 0.045745, 0.10985, 0.28359, 0.74899", \
                        "0.014288, 0.018275, 0.027935, 0.048917, 0.10864, 0.28039, 0.74487", \
                        "0.015485, 0.019916, 0.031379, 0.058652, 0.11527, 0.27684, 0.73682", \
                        "0.016370, 0.021129, 0.033589, 0.065133, 0.13836, 0.28828, 0.72648", \
                        "0.016930, 0.021986, 0.035114, 0.068918, 0.15390, 0.34566, 0.74364", \
                        "0.017271, 0.022533, 0.036341, 0.071983, 0.16241, 0.38816, 0.88327");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010108, 0.012545, 0.019178, 0.037228, 0.085721, 0.21536, 0.56165", \
                        "0.013244, 0.016025, 0.022430, 0.039912, 0.088065, 0.21756, 0.56362", \
                        "0.016334, 0.020385, 0.029438, 0.047695, 0.094213, 0.22289, 0.56877", \
                        "0.018498, 0.023737, 0.036296, 0.062784, 0.11202, 0.23683, 0.58083", \
                        "0.019179, 0.025163, 0.040534, 0.076289, 0.14775, 0.27661, 0.61231", \
                        "0.018499, 0.024601, 0.041141, 0.083749, 0.18008, 0.36513, 0.70049", \
                        "0.017952, 0.023722, 0.039492, 0.083523, 0.19807, 0.45002, 0.91931");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026682, 0.033774, 0.053988, 0.11112, 0.26541, 0.67688, 1.7759", \
                        "0.036607, 0.042440, 0.060025, 0.11276, 0.26524, 0.67693, 1.7760", \
                        "0.065669, 0.069524, 0.082613, 0.12754, 0.26833, 0.67682, 1.7759", \
                        "0.13650, 0.14051, 0.14981, 0.18160, 0.30115, 0.68139, 1.7759", \
                        "0.29580, 0.30047, 0.31250, 0.33940, 0.42313, 0.74950, 1.7813", \
                        "0.66332, 0.66760, 0.67966, 0.71239, 0.78500, 1.0181, 1.9166", \
                        "1.5123, 1.5163, 1.5272, 1.5585, 1.6456, 1.8348, 2.4987");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013168, 0.016644, 0.026776, 0.055347, 0.13193, 0.33610, 0.88209", \
                        "0.019902, 0.021934, 0.029701, 0.055601, 0.13193, 0.33627, 0.88148", \
                        "0.045178, 0.044684, 0.046002, 0.063653, 0.13245, 0.33609, 0.88185", \
                        "0.11152, 0.10905, 0.10515, 0.10480, 0.14998, 0.33684, 0.88163", \
                        "0.27067, 0.26719, 0.25870, 0.24479, 0.24320, 0.37178, 0.88200", \
                        "0.63893, 0.63523, 0.62556, 0.60178, 0.56377, 0.57069, 0.94548", \
                        "1.4881, 1.4843, 1.4743, 1.4483, 1.3849, 1.2928, 1.3582");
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
                    values ("0.010614, 0.013602, 0.022181, 0.046166, 0.11123, 0.28533, 0.75091", \
                        "0.012600, 0.015777, 0.023346, 0.045746, 0.10985, 0.28359, 0.74899", \
                        "0.014285, 0.018273, 0.027935, 0.048917, 0.10863, 0.28039, 0.74487", \
                        "0.015483, 0.019915, 0.031377, 0.058650, 0.11527, 0.27684, 0.73682", \
                        "0.016366, 0.021122, 0.033586, 0.065130, 0.13836, 0.28833, 0.72648", \
                        "0.016926, 0.021982, 0.035110, 0.068914, 0.15389, 0.34566, 0.74364", \
                        "0.017265, 0.022528, 0.036336, 0.071978, 0.16240, 0.38816, 0.88326");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010098, 0.012533, 0.019167, 0.037210, 0.085709, 0.21535, 0.56161", \
                        "0.013230, 0.016015, 0.022421, 0.039898, 0.088053, 0.21754, 0.56351", \
                        "0.016329, 0.020383, 0.029428, 0.047684, 0.094202, 0.22288, 0.56876", \
                        "0.018478, 0.023740, 0.036297, 0.062760, 0.11201, 0.23682, 0.58081", \
                        "0.019169, 0.025164, 0.040530, 0.076279, 0.14775, 0.27660, 0.61230", \
                        "0.018495, 0.024595, 0.041139, 0.083743, 0.18007, 0.36511, 0.70048", \
                        "0.017950, 0.023720, 0.039489, 0.083521, 0.19806, 0.45001, 0.91930");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026669, 0.033778, 0.053979, 0.11114, 0.26541, 0.67692, 1.7759", \
                        "0.036570, 0.042429, 0.060011, 0.11275, 0.26516, 0.67692, 1.7760", \
                        "0.065659, 0.069514, 0.082594, 0.12754, 0.26828, 0.67682, 1.7759", \
                        "0.13649, 0.14049, 0.14980, 0.18159, 0.30113, 0.68137, 1.7759", \
                        "0.29578, 0.30046, 0.31249, 0.33939, 0.42312, 0.74954, 1.7812", \
                        "0.66330, 0.66758, 0.67964, 0.71238, 0.78499, 1.0181, 1.9166", \
                        "1.5122, 1.5162, 1.5272, 1.5584, 1.6456, 1.8348, 2.4987");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013172, 0.016644, 0.026775, 0.055329, 0.13193, 0.33606, 0.88177", \
                        "0.019941, 0.021948, 0.029702, 0.055656, 0.13192, 0.33625, 0.88160", \
                        "0.045258, 0.044715, 0.046008, 0.063650, 0.13245, 0.33609, 0.88185", \
                        "0.11159, 0.10908, 0.10520, 0.10482, 0.15000, 0.33683, 0.88154", \
                        "0.27072, 0.26723, 0.25874, 0.24484, 0.24324, 0.37180, 0.88204", \
                        "0.63895, 0.63527, 0.62560, 0.60183, 0.56382, 0.57071, 0.94549", \
                        "1.4881, 1.4843, 1.4744, 1.4483, 1.3850, 1.2928, 1.3582");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010321, 0.013307, 0.021907, 0.045897, 0.11096, 0.28519, 0.75044", \
                        "0.012261, 0.015446, 0.023032, 0.045445, 0.10959, 0.28329, 0.74866", \
                        "0.013907, 0.017894, 0.027577, 0.048595, 0.10839, 0.28007, 0.74463", \
                        "0.015127, 0.019576, 0.031007, 0.058285, 0.11497, 0.27646, 0.73656", \
                        "0.016000, 0.020775, 0.033214, 0.064750, 0.13801, 0.28812, 0.72628", \
                        "0.016568, 0.021624, 0.034747, 0.068546, 0.15351, 0.34531, 0.74352", \
                        "0.016907, 0.022172, 0.035979, 0.071618, 0.16203, 0.38778, 0.88292");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098629, 0.012286, 0.018918, 0.036970, 0.085450, 0.21509, 0.56134", \
                        "0.012976, 0.015773, 0.022177, 0.039646, 0.087800, 0.21722, 0.56345", \
                        "0.016064, 0.020116, 0.029204, 0.047452, 0.093971, 0.22265, 0.56847", \
                        "0.018162, 0.023425, 0.036009, 0.062562, 0.11177, 0.23652, 0.58062", \
                        "0.018824, 0.024828, 0.040207, 0.075991, 0.14750, 0.27637, 0.61191", \
                        "0.018137, 0.024239, 0.040786, 0.083412, 0.17979, 0.36486, 0.70004", \
                        "0.017591, 0.023361, 0.039127, 0.083166, 0.19773, 0.44973, 0.91905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026621, 0.033725, 0.054001, 0.11127, 0.26533, 0.67693, 1.7761", \
                        "0.036395, 0.042251, 0.059933, 0.11281, 0.26528, 0.67695, 1.7761", \
                        "0.065440, 0.069281, 0.082391, 0.12747, 0.26846, 0.67696, 1.7758", \
                        "0.13621, 0.14023, 0.14957, 0.18117, 0.30108, 0.68149, 1.7759", \
                        "0.29553, 0.30020, 0.31224, 0.33917, 0.42271, 0.74943, 1.7810", \
                        "0.66306, 0.66734, 0.67939, 0.71213, 0.78475, 1.0180, 1.9161", \
                        "1.5120, 1.5160, 1.5270, 1.5582, 1.6453, 1.8345, 2.4988");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013197, 0.016684, 0.026773, 0.055371, 0.13187, 0.33632, 0.88178", \
                        "0.020086, 0.022053, 0.029682, 0.055590, 0.13184, 0.33624, 0.88179", \
                        "0.045518, 0.045002, 0.046199, 0.063602, 0.13241, 0.33631, 0.88167", \
                        "0.11185, 0.10937, 0.10546, 0.10507, 0.15008, 0.33675, 0.88171", \
                        "0.27098, 0.26748, 0.25900, 0.24512, 0.24339, 0.37194, 0.88222", \
                        "0.63922, 0.63553, 0.62586, 0.60210, 0.56411, 0.57084, 0.94517", \
                        "1.4883, 1.4846, 1.4746, 1.4486, 1.3852, 1.2931, 1.3588");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0052235, -0.0068073, -0.011047, -0.022371, -0.052608, -0.13334, -0.34894", \
                        "-0.0052235, -0.0068096, -0.011050, -0.022372, -0.052608, -0.13334, -0.34894", \
                        "-0.0052230, -0.0068104, -0.011052, -0.022373, -0.052608, -0.13334, -0.34894", \
                        "-0.0052229, -0.0068109, -0.011051, -0.022374, -0.052608, -0.13334, -0.34894", \
                        "-0.0052232, -0.0068129, -0.011051, -0.022374, -0.052609, -0.13335, -0.34894", \
                        "-0.0052237, -0.0068122, -0.011051, -0.022374, -0.052609, -0.13335, -0.34894", \
                        "-0.0052244, -0.0068122, -0.011051, -0.022374, -0.052609, -0.13334, -0.34894");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0033278, 0.0017332, -0.0025078, -0.013829, -0.044061, -0.12480, -0.34039", \
                        "0.0033249, 0.0017358, -0.0025043, -0.013826, -0.044060, -0.12480, -0.34039", \
                        "0.0033250, 0.0017368, -0.0025033, -0.013825, -0.044061, -0.12480, -0.34039", \
                        "0.0033256, 0.0017374, -0.0025029, -0.013825, -0.044060, -0.12480, -0.34039", \
                        "0.0033251, 0.0017373, -0.0025030, -0.013825, -0.044059, -0.12480, -0.34039", \
                        "0.0033254, 0.0017379, -0.0025024, -0.013825, -0.044060, -0.12480, -0.34039", \
                        "0.0033261, 0.0017382, -0.0025023, -0.013825, -0.044060, -0.12480, -0.34039");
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
                    values ("0.010321, 0.013307, 0.021906, 0.045897, 0.11095, 0.28519, 0.75044", \
                        "0.012260, 0.015446, 0.023031, 0.045445, 0.10959, 0.28329, 0.74866", \
                        "0.013907, 0.017894, 0.027577, 0.048595, 0.10839, 0.28007, 0.74463", \
                        "0.015121, 0.019576, 0.031007, 0.058285, 0.11497, 0.27646, 0.73655", \
                        "0.016000, 0.020775, 0.033214, 0.064750, 0.13801, 0.28812, 0.72628", \
                        "0.016568, 0.021624, 0.034747, 0.068546, 0.15351, 0.34531, 0.74352", \
                        "0.016907, 0.022172, 0.035979, 0.071618, 0.16203, 0.38778, 0.88292");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098629, 0.012286, 0.018918, 0.036970, 0.085450, 0.21509, 0.56134", \
                        "0.012976, 0.015773, 0.022177, 0.039646, 0.087800, 0.21722, 0.56345", \
                        "0.016064, 0.020116, 0.029204, 0.047452, 0.093971, 0.22265, 0.56847", \
                        "0.018161, 0.023425, 0.036009, 0.062552, 0.11177, 0.23652, 0.58062", \
                        "0.018824, 0.024823, 0.040207, 0.075991, 0.14750, 0.27637, 0.61191", \
                        "0.018137, 0.024239, 0.040786, 0.083412, 0.17979, 0.36486, 0.70004", \
                        "0.017591, 0.023361, 0.039127, 0.083166, 0.19773, 0.44973, 0.91905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026621, 0.033712, 0.054001, 0.11127, 0.26532, 0.67693, 1.7761", \
                        "0.036395, 0.042251, 0.059933, 0.11281, 0.26528, 0.67695, 1.7761", \
                        "0.065440, 0.069262, 0.082391, 0.12747, 0.26846, 0.67694, 1.7758", \
                        "0.13621, 0.14023, 0.14957, 0.18117, 0.30108, 0.68149, 1.7759", \
                        "0.29553, 0.30020, 0.31224, 0.33917, 0.42269, 0.74943, 1.7810", \
                        "0.66306, 0.66734, 0.67939, 0.71213, 0.78475, 1.0180, 1.9161", \
                        "1.5120, 1.5160, 1.5270, 1.5582, 1.6453, 1.8345, 2.4988");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013197, 0.016681, 0.026768, 0.055371, 0.13186, 0.33631, 0.88178", \
                        "0.020063, 0.022043, 0.029681, 0.055590, 0.13184, 0.33624, 0.88179", \
                        "0.045477, 0.044965, 0.046176, 0.063592, 0.13241, 0.33631, 0.88167", \
                        "0.11180, 0.10933, 0.10544, 0.10503, 0.15007, 0.33675, 0.88171", \
                        "0.27094, 0.26745, 0.25896, 0.24507, 0.24336, 0.37194, 0.88222", \
                        "0.63919, 0.63549, 0.62582, 0.60205, 0.56406, 0.57081, 0.94517", \
                        "1.4883, 1.4846, 1.4746, 1.4486, 1.3852, 1.2931, 1.3588");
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
                    values ("0.010321, 0.013299, 0.021907, 0.045895, 0.11096, 0.28519, 0.75043", \
                        "0.012261, 0.015446, 0.023032, 0.045445, 0.10957, 0.28329, 0.74865", \
                        "0.013904, 0.017892, 0.027576, 0.048595, 0.10839, 0.27999, 0.74463", \
                        "0.015127, 0.019574, 0.031005, 0.058283, 0.11496, 0.27643, 0.73656", \
                        "0.015996, 0.020768, 0.033212, 0.064744, 0.13801, 0.28812, 0.72628", \
                        "0.016564, 0.021620, 0.034743, 0.068542, 0.15350, 0.34531, 0.74352", \
                        "0.016902, 0.022167, 0.035974, 0.071613, 0.16203, 0.38777, 0.88291");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098517, 0.012273, 0.018904, 0.036952, 0.085443, 0.21508, 0.56128", \
                        "0.012965, 0.015763, 0.022167, 0.039631, 0.087787, 0.21721, 0.56344", \
                        "0.016055, 0.020112, 0.029189, 0.047442, 0.093960, 0.22263, 0.56846", \
                        "0.018162, 0.023420, 0.035994, 0.062562, 0.11176, 0.23652, 0.58060", \
                        "0.018820, 0.024828, 0.040203, 0.075978, 0.14750, 0.27636, 0.61190", \
                        "0.018134, 0.024232, 0.040784, 0.083406, 0.17978, 0.36484, 0.70003", \
                        "0.017591, 0.023359, 0.039125, 0.083164, 0.19773, 0.44972, 0.91905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026611, 0.033725, 0.053990, 0.11126, 0.26533, 0.67692, 1.7761", \
                        "0.036391, 0.042247, 0.059922, 0.11280, 0.26515, 0.67694, 1.7761", \
                        "0.065429, 0.069281, 0.082372, 0.12745, 0.26844, 0.67696, 1.7758", \
                        "0.13619, 0.14021, 0.14956, 0.18115, 0.30106, 0.68149, 1.7759", \
                        "0.29551, 0.30018, 0.31223, 0.33916, 0.42271, 0.74942, 1.7810", \
                        "0.66304, 0.66732, 0.67937, 0.71211, 0.78474, 1.0180, 1.9161", \
                        "1.5120, 1.5160, 1.5269, 1.5582, 1.6453, 1.8345, 2.4988");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013185, 0.016684, 0.026773, 0.055331, 0.13187, 0.33632, 0.88160", \
                        "0.020086, 0.022053, 0.029682, 0.055575, 0.13183, 0.33624, 0.88178", \
                        "0.045518, 0.045002, 0.046199, 0.063602, 0.13241, 0.33631, 0.88166", \
                        "0.11185, 0.10937, 0.10546, 0.10507, 0.15008, 0.33674, 0.88170", \
                        "0.27098, 0.26748, 0.25900, 0.24512, 0.24339, 0.37194, 0.88222", \
                        "0.63922, 0.63553, 0.62586, 0.60210, 0.56411, 0.57084, 0.94517", \
                        "1.4883, 1.4846, 1.4746, 1.4486, 1.3852, 1.2931, 1.3588");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014111, 0.017468, 0.026574, 0.051019, 0.11636, 0.29067, 0.75623", \
                        "0.019994, 0.022938, 0.031413, 0.055370, 0.12041, 0.29455, 0.76010", \
                        "0.032250, 0.036676, 0.045251, 0.067016, 0.13057, 0.30407, 0.76929", \
                        "0.049091, 0.057026, 0.073238, 0.099700, 0.15758, 0.32743, 0.79100", \
                        "0.075828, 0.087190, 0.11227, 0.16067, 0.23262, 0.38866, 0.84423", \
                        "0.12493, 0.14028, 0.17490, 0.24631, 0.37621, 0.55848, 0.98268", \
                        "0.22005, 0.24122, 0.28902, 0.38703, 0.57781, 0.90817, 1.3632");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011711, 0.014266, 0.021073, 0.039276, 0.087842, 0.21754, 0.56378", \
                        "0.015934, 0.018693, 0.025363, 0.043370, 0.091806, 0.22143, 0.56771", \
                        "0.020971, 0.025453, 0.034931, 0.053496, 0.10135, 0.23054, 0.57667", \
                        "0.024242, 0.031078, 0.045914, 0.074310, 0.12480, 0.25259, 0.59785", \
                        "0.021379, 0.031441, 0.053510, 0.096740, 0.17355, 0.30639, 0.64820", \
                        "0.00062322, 0.015214, 0.047356, 0.11108, 0.22705, 0.42413, 0.77105", \
                        "-0.065484, -0.045006, 0.00066566, 0.092767, 0.26327, 0.56157, 1.0558");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023929, 0.031793, 0.053434, 0.11122, 0.26538, 0.67683, 1.7760", \
                        "0.027212, 0.034229, 0.054195, 0.11136, 0.26546, 0.67697, 1.7761", \
                        "0.037959, 0.044708, 0.062194, 0.11410, 0.26543, 0.67681, 1.7759", \
                        "0.054836, 0.064927, 0.086279, 0.13396, 0.27143, 0.67703, 1.7758", \
                        "0.081280, 0.094970, 0.12589, 0.18774, 0.31636, 0.68757, 1.7759", \
                        "0.13213, 0.14867, 0.18833, 0.27533, 0.44053, 0.78365, 1.7919", \
                        "0.23653, 0.25739, 0.30649, 0.41645, 0.64800, 1.0748, 1.9890");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012180, 0.016042, 0.026739, 0.055321, 0.13186, 0.33629, 0.88194", \
                        "0.014987, 0.018217, 0.027582, 0.055354, 0.13182, 0.33619, 0.88211", \
                        "0.022531, 0.026366, 0.034847, 0.058561, 0.13194, 0.33625, 0.88171", \
                        "0.035749, 0.041198, 0.052972, 0.076849, 0.13930, 0.33633, 0.88219", \
                        "0.061205, 0.068769, 0.085064, 0.11812, 0.18140, 0.35049, 0.88230", \
                        "0.11113, 0.12185, 0.14530, 0.19146, 0.27898, 0.44356, 0.90546", \
                        "0.21417, 0.22889, 0.26211, 0.32887, 0.45076, 0.67535, 1.1048");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0031489, -0.0047368, -0.0089767, -0.020296, -0.050533, -0.13127, -0.34685", \
                        "-0.0031480, -0.0047346, -0.0089744, -0.020298, -0.050533, -0.13127, -0.34686", \
                        "-0.0031504, -0.0047357, -0.0089763, -0.020298, -0.050536, -0.13127, -0.34686", \
                        "-0.0031478, -0.0047366, -0.0089771, -0.020298, -0.050533, -0.13127, -0.34686", \
                        "-0.0031466, -0.0047350, -0.0089757, -0.020299, -0.050532, -0.13127, -0.34686", \
                        "-0.0031448, -0.0047345, -0.0089749, -0.020298, -0.050532, -0.13127, -0.34686", \
                        "-0.0031450, -0.0047345, -0.0089750, -0.020298, -0.050533, -0.13127, -0.34686");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0012730, -0.00031432, -0.0045573, -0.015877, -0.046112, -0.12685, -0.34244", \
                        "0.0012729, -0.00031116, -0.0045548, -0.015873, -0.046112, -0.12685, -0.34244", \
                        "0.0012729, -0.00031491, -0.0045550, -0.015876, -0.046112, -0.12685, -0.34244", \
                        "0.0012717, -0.00031621, -0.0045551, -0.015878, -0.046112, -0.12685, -0.34244", \
                        "0.0012727, -0.00031524, -0.0045553, -0.015878, -0.046113, -0.12685, -0.34244", \
                        "0.0012718, -0.00031651, -0.0045555, -0.015878, -0.046111, -0.12685, -0.34244", \
                        "0.0012734, -0.00031471, -0.0045555, -0.015877, -0.046113, -0.12685, -0.34244");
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
                    values ("0.014111, 0.017468, 0.026574, 0.051019, 0.11636, 0.29067, 0.75623", \
                        "0.019994, 0.022938, 0.031413, 0.055370, 0.12041, 0.29455, 0.76010", \
                        "0.032250, 0.036676, 0.045251, 0.067016, 0.13057, 0.30407, 0.76929", \
                        "0.049091, 0.057026, 0.073238, 0.099700, 0.15758, 0.32743, 0.79100", \
                        "0.075828, 0.087190, 0.11227, 0.16067, 0.23262, 0.38866, 0.84423", \
                        "0.12493, 0.14028, 0.17490, 0.24631, 0.37621, 0.55848, 0.98268", \
                        "0.22005, 0.24122, 0.28902, 0.38703, 0.57781, 0.90817, 1.3632");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011711, 0.014266, 0.021073, 0.039276, 0.087842, 0.21754, 0.56378", \
                        "0.015934, 0.018693, 0.025363, 0.043370, 0.091806, 0.22143, 0.56771", \
                        "0.020971, 0.025453, 0.034931, 0.053496, 0.10135, 0.23054, 0.57667", \
                        "0.024242, 0.031078, 0.045914, 0.074310, 0.12480, 0.25259, 0.59785", \
                        "0.021379, 0.031441, 0.053510, 0.096740, 0.17355, 0.30639, 0.64820", \
                        "0.00062322, 0.015214, 0.047356, 0.11108, 0.22705, 0.42413, 0.77105", \
                        "-0.065484, -0.045006, 0.00066566, 0.092767, 0.26327, 0.56157, 1.0558");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023903, 0.031778, 0.053369, 0.11122, 0.26538, 0.67682, 1.7760", \
                        "0.027208, 0.034200, 0.054186, 0.11117, 0.26546, 0.67693, 1.7761", \
                        "0.037959, 0.044708, 0.062194, 0.11397, 0.26543, 0.67681, 1.7759", \
                        "0.054836, 0.064927, 0.086279, 0.13386, 0.27143, 0.67696, 1.7758", \
                        "0.081280, 0.094970, 0.12589, 0.18774, 0.31611, 0.68757, 1.7757", \
                        "0.13213, 0.14867, 0.18833, 0.27533, 0.44053, 0.78365, 1.7918", \
                        "0.23653, 0.25739, 0.30649, 0.41645, 0.64800, 1.0748, 1.9890");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012164, 0.016042, 0.026724, 0.055316, 0.13186, 0.33626, 0.88194", \
                        "0.014969, 0.018185, 0.027574, 0.055354, 0.13182, 0.33608, 0.88211", \
                        "0.022531, 0.026349, 0.034844, 0.058462, 0.13194, 0.33625, 0.88168", \
                        "0.035748, 0.041140, 0.052972, 0.076813, 0.13923, 0.33633, 0.88191", \
                        "0.061205, 0.068606, 0.085064, 0.11806, 0.18140, 0.35043, 0.88230", \
                        "0.11096, 0.12180, 0.14527, 0.19140, 0.27859, 0.44324, 0.90546", \
                        "0.21417, 0.22886, 0.26209, 0.32884, 0.45075, 0.67532, 1.1048");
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
                    values ("0.013808, 0.017122, 0.026217, 0.050612, 0.11589, 0.29020, 0.75575", \
                        "0.019659, 0.022615, 0.031090, 0.054986, 0.11997, 0.29407, 0.75949", \
                        "0.031796, 0.036276, 0.044909, 0.066703, 0.13013, 0.30365, 0.76883", \
                        "0.048579, 0.056453, 0.072779, 0.099343, 0.15723, 0.32692, 0.79054", \
                        "0.075355, 0.086655, 0.11173, 0.16019, 0.23227, 0.38844, 0.84372", \
                        "0.12442, 0.13982, 0.17442, 0.24578, 0.37573, 0.55813, 0.98232", \
                        "0.21957, 0.24074, 0.28849, 0.38652, 0.57727, 0.90771, 1.3628");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011301, 0.013848, 0.020644, 0.038818, 0.087366, 0.21706, 0.56315", \
                        "0.015516, 0.018277, 0.024929, 0.042916, 0.091349, 0.22096, 0.56722", \
                        "0.020509, 0.024985, 0.034497, 0.053065, 0.10088, 0.23015, 0.57620", \
                        "0.023799, 0.030674, 0.045426, 0.073857, 0.12438, 0.25213, 0.59736", \
                        "0.020849, 0.031038, 0.053089, 0.096314, 0.17303, 0.30595, 0.64766", \
                        "0.00021795, 0.014768, 0.046932, 0.11062, 0.22661, 0.42363, 0.77066", \
                        "-0.065915, -0.045432, 0.00024066, 0.092341, 0.26284, 0.56111, 1.0554");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023929, 0.031793, 0.053434, 0.11112, 0.26532, 0.67683, 1.7758", \
                        "0.027212, 0.034229, 0.054195, 0.11136, 0.26531, 0.67697, 1.7761", \
                        "0.037592, 0.044563, 0.062193, 0.11410, 0.26529, 0.67678, 1.7759", \
                        "0.054399, 0.064399, 0.085968, 0.13396, 0.27141, 0.67703, 1.7758", \
                        "0.081010, 0.094691, 0.12544, 0.18725, 0.31636, 0.68750, 1.7759", \
                        "0.13199, 0.14849, 0.18823, 0.27493, 0.44022, 0.78362, 1.7919", \
                        "0.23639, 0.25727, 0.30618, 0.41609, 0.64758, 1.0745, 1.9890");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012180, 0.016039, 0.026739, 0.055321, 0.13186, 0.33629, 0.88139", \
                        "0.014987, 0.018217, 0.027582, 0.055346, 0.13181, 0.33619, 0.88184", \
                        "0.022498, 0.026366, 0.034847, 0.058561, 0.13193, 0.33619, 0.88171", \
                        "0.035749, 0.041198, 0.052943, 0.076849, 0.13930, 0.33623, 0.88219", \
                        "0.061176, 0.068769, 0.084985, 0.11812, 0.18136, 0.35049, 0.88181", \
                        "0.11113, 0.12185, 0.14530, 0.19146, 0.27898, 0.44356, 0.90511", \
                        "0.21417, 0.22889, 0.26211, 0.32887, 0.45076, 0.67535, 1.1048");
                }
            }
        }
    }
}
