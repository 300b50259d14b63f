/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.025667;
        leakage_power () {
            value : 0.023614;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.023614;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.027147;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.028293;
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
            capacitance : 0.0047636;
            rise_capacitance : 0.0047637;
            fall_capacitance : 0.0047634;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022817;
            rise_capacitance : 0.0022773;
            fall_capacitance : 0.0022862;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053324;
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
                    values ("0.090512, 0.10738, 0.15077, 0.26374, 0.56171, 1.3554, 3.4740", \
                        "0.095054, 0.11186, 0.15534, 0.26859, 0.56676, 1.3605, 3.4791", \
                        "0.10476, 0.12147, 0.16501, 0.27875, 0.57745, 1.3715, 3.4902", \
                        "0.12180, 0.13839, 0.18176, 0.29569, 0.59507, 1.3896, 3.5086", \
                        "0.14880, 0.16539, 0.20866, 0.32251, 0.62218, 1.4174, 3.5368", \
                        "0.19271, 0.20915, 0.25191, 0.36529, 0.66509, 1.4608, 3.5808", \
                        "0.26800, 0.28457, 0.32678, 0.43902, 0.73803, 1.5340, 3.6546");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24580, 0.25329, 0.26958, 0.30235, 0.36958, 0.52524, 0.92916", \
                        "0.24627, 0.25377, 0.27003, 0.30280, 0.37007, 0.52573, 0.92962", \
                        "0.25569, 0.26315, 0.27937, 0.31211, 0.37937, 0.53506, 0.93905", \
                        "0.28479, 0.29222, 0.30843, 0.34112, 0.40835, 0.56406, 0.96806", \
                        "0.34064, 0.34808, 0.36422, 0.39691, 0.46415, 0.61981, 1.0239", \
                        "0.43167, 0.43917, 0.45546, 0.48840, 0.55620, 0.71213, 1.1162", \
                        "0.58549, 0.59297, 0.60925, 0.64211, 0.70967, 0.86596, 1.2714");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076328, 0.097946, 0.15551, 0.30963, 0.71976, 1.8155, 4.7414", \
                        "0.076336, 0.097889, 0.15562, 0.30965, 0.71984, 1.8155, 4.7414", \
                        "0.076302, 0.097911, 0.15548, 0.30951, 0.71987, 1.8155, 4.7414", \
                        "0.076774, 0.098125, 0.15551, 0.30959, 0.71988, 1.8154, 4.7414", \
                        "0.077762, 0.099005, 0.15639, 0.30997, 0.71986, 1.8155, 4.7415", \
                        "0.080535, 0.10080, 0.15699, 0.31023, 0.72025, 1.8155, 4.7415", \
                        "0.088647, 0.10612, 0.15872, 0.31032, 0.72076, 1.8161, 4.7414");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036490, 0.041274, 0.052924, 0.080785, 0.15147, 0.34603, 0.88631", \
                        "0.036426, 0.041343, 0.052881, 0.080865, 0.15147, 0.34599, 0.88625", \
                        "0.036493, 0.041304, 0.052906, 0.080876, 0.15146, 0.34602, 0.88610", \
                        "0.036418, 0.041320, 0.052941, 0.080827, 0.15149, 0.34596, 0.88607", \
                        "0.036392, 0.041271, 0.052905, 0.080867, 0.15145, 0.34609, 0.88591", \
                        "0.036785, 0.041677, 0.053406, 0.081567, 0.15230, 0.34640, 0.88615", \
                        "0.036794, 0.041655, 0.053277, 0.081255, 0.15211, 0.34726, 0.88728");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023646, 0.025089, 0.028830, 0.038579, 0.064397, 0.13309, 0.31404", \
                        "0.023555, 0.024994, 0.028742, 0.038514, 0.064353, 0.13306, 0.31401", \
                        "0.023616, 0.025048, 0.028804, 0.038619, 0.064506, 0.13324, 0.31422", \
                        "0.024354, 0.025770, 0.029511, 0.039347, 0.065294, 0.13408, 0.31513", \
                        "0.026720, 0.028121, 0.031828, 0.041640, 0.067628, 0.13649, 0.31771", \
                        "0.032621, 0.033995, 0.037665, 0.047420, 0.073385, 0.14233, 0.32392", \
                        "0.046368, 0.047707, 0.051310, 0.060985, 0.086883, 0.15587, 0.33813");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041972, 0.040734, 0.037355, 0.027981, 0.0023842, -0.066343, -0.25002", \
                        "0.040806, 0.039568, 0.036182, 0.026803, 0.0012105, -0.067509, -0.25118", \
                        "0.039825, 0.038578, 0.035179, 0.025791, 0.00019804, -0.068520, -0.25219", \
                        "0.039359, 0.038111, 0.034700, 0.025301, -0.00029313, -0.069011, -0.25268", \
                        "0.039679, 0.038426, 0.035015, 0.025606, 0.000025776, -0.068685, -0.25236", \
                        "0.040785, 0.039524, 0.036101, 0.026692, 0.0011059, -0.067600, -0.25125", \
                        "0.043524, 0.042271, 0.038843, 0.029435, 0.0038499, -0.064859, -0.24850");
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
                    values ("0.090512, 0.10738, 0.15077, 0.26374, 0.56171, 1.3554, 3.4740", \
                        "0.095054, 0.11186, 0.15534, 0.26859, 0.56676, 1.3605, 3.4791", \
                        "0.10476, 0.12147, 0.16501, 0.27875, 0.57745, 1.3715, 3.4902", \
                        "0.12180, 0.13839, 0.18176, 0.29569, 0.59507, 1.3896, 3.5086", \
                        "0.14880, 0.16539, 0.20866, 0.32251, 0.62218, 1.4174, 3.5368", \
                        "0.19271, 0.20915, 0.25191, 0.36529, 0.66509, 1.4608, 3.5808", \
                        "0.26800, 0.28457, 0.32678, 0.43902, 0.73803, 1.5340, 3.6546");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24580, 0.25329, 0.26958, 0.30235, 0.36958, 0.52524, 0.92916", \
                        "0.24627, 0.25377, 0.27003, 0.30280, 0.37007, 0.52573, 0.92962", \
                        "0.25569, 0.26315, 0.27937, 0.31211, 0.37937, 0.53506, 0.93905", \
                        "0.28479, 0.29222, 0.30843, 0.34112, 0.40835, 0.56406, 0.96806", \
                        "0.34064, 0.34808, 0.36422, 0.39691, 0.46415, 0.61981, 1.0239", \
                        "0.43167, 0.43917, 0.45546, 0.48840, 0.55620, 0.71213, 1.1162", \
                        "0.58549, 0.59297, 0.60925, 0.64211, 0.70967, 0.86596, 1.2714");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076328, 0.097946, 0.15551, 0.30963, 0.71976, 1.8155, 4.7414", \
                        "0.076336, 0.097889, 0.15562, 0.30965, 0.71984, 1.8155, 4.7414", \
                        "0.076302, 0.097911, 0.15548, 0.30951, 0.71987, 1.8155, 4.7414", \
                        "0.076774, 0.098125, 0.15551, 0.30959, 0.71988, 1.8154, 4.7414", \
                        "0.077762, 0.099005, 0.15639, 0.30997, 0.71986, 1.8155, 4.7415", \
                        "0.080535, 0.10080, 0.15699, 0.31023, 0.72025, 1.8155, 4.7415", \
                        "0.088647, 0.10612, 0.15872, 0.31032, 0.72076, 1.8161, 4.7414");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036490, 0.041274, 0.052924, 0.080785, 0.15147, 0.34603, 0.88631", \
                        "0.036426, 0.041343, 0.052881, 0.080865, 0.15147, 0.34599, 0.88625", \
                        "0.036493, 0.041304, 0.052906, 0.080876, 0.15146, 0.34602, 0.88610", \
                        "0.036418, 0.041320, 0.052941, 0.080827, 0.15149, 0.34596, 0.88607", \
                        "0.036392, 0.041271, 0.052905, 0.080867, 0.15145, 0.34609, 0.88591", \
                        "0.036785, 0.041677, 0.053406, 0.081567, 0.15230, 0.34640, 0.88615", \
                        "0.036794, 0.041655, 0.053277, 0.081255, 0.15211, 0.34726, 0.88728");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085436, 0.10196, 0.14507, 0.25764, 0.55548, 1.3492, 3.4678", \
                        "0.089482, 0.10615, 0.14949, 0.26271, 0.56114, 1.3551, 3.4738", \
                        "0.10139, 0.11770, 0.16098, 0.27445, 0.57360, 1.3681, 3.4871", \
                        "0.12807, 0.14428, 0.18698, 0.30015, 0.59964, 1.3950, 3.5145", \
                        "0.18055, 0.20006, 0.24651, 0.35935, 0.65851, 1.4543, 3.5746", \
                        "0.26928, 0.29721, 0.35987, 0.49349, 0.79558, 1.5915, 3.7125", \
                        "0.42011, 0.46211, 0.55591, 0.74318, 1.1063, 1.9097, 4.0313");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020441, 0.023892, 0.032604, 0.054708, 0.11224, 0.26468, 0.67043", \
                        "0.025327, 0.028714, 0.037388, 0.059502, 0.11707, 0.26949, 0.67530", \
                        "0.036242, 0.040137, 0.048882, 0.070844, 0.12843, 0.28085, 0.68658", \
                        "0.051384, 0.057345, 0.070699, 0.097379, 0.15484, 0.30715, 0.71292", \
                        "0.068372, 0.077656, 0.098578, 0.14018, 0.21537, 0.36802, 0.77343", \
                        "0.078573, 0.093204, 0.12609, 0.19187, 0.30977, 0.50823, 0.91355", \
                        "0.056274, 0.079205, 0.13111, 0.23544, 0.42237, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076097, 0.097836, 0.15569, 0.30950, 0.71983, 1.8154, 4.7413", \
                        "0.075998, 0.097761, 0.15571, 0.30939, 0.71978, 1.8155, 4.7415", \
                        "0.076027, 0.097790, 0.15557, 0.30954, 0.71982, 1.8155, 4.7415", \
                        "0.077761, 0.098246, 0.15564, 0.30943, 0.71975, 1.8155, 4.7415", \
                        "0.096765, 0.11451, 0.16491, 0.31066, 0.71969, 1.8155, 4.7414", \
                        "0.14121, 0.16168, 0.21208, 0.34091, 0.72374, 1.8155, 4.7414", \
                        "0.22725, 0.25333, 0.31495, 0.45516, 0.79616, 1.8217, 4.7415");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017324, 0.021424, 0.032235, 0.061078, 0.13817, 0.34368, 0.89080", \
                        "0.017243, 0.021149, 0.032091, 0.061083, 0.13821, 0.34372, 0.89104", \
                        "0.022360, 0.025282, 0.034244, 0.061207, 0.13823, 0.34373, 0.89062", \
                        "0.035329, 0.039411, 0.048799, 0.070427, 0.13951, 0.34348, 0.89097", \
                        "0.058557, 0.064714, 0.078458, 0.10631, 0.16327, 0.34565, 0.89064", \
                        "0.099652, 0.10965, 0.13077, 0.17184, 0.24774, 0.39850, 0.89305", \
                        "0.17250, 0.18870, 0.22268, 0.28715, 0.40026, 0.59600, 1.0002");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011552, 0.012973, 0.016682, 0.026413, 0.052226, 0.12092, 0.30188", \
                        "0.011365, 0.012789, 0.016525, 0.026314, 0.052178, 0.12090, 0.30188", \
                        "0.011209, 0.012614, 0.016334, 0.026151, 0.052082, 0.12086, 0.30188", \
                        "0.011106, 0.012494, 0.016178, 0.025959, 0.051924, 0.12078, 0.30188", \
                        "0.011035, 0.012411, 0.016070, 0.025805, 0.051731, 0.12064, 0.30190", \
                        "0.011035, 0.012398, 0.016035, 0.025722, 0.051587, 0.12047, 0.30198", \
                        "0.011657, 0.012941, 0.016437, 0.025965, 0.051668, 0.12043, 0.30227");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00064763, -0.00070035, -0.0043062, -0.013945, -0.039695, -0.10847, -0.29214", \
                        "0.00054202, -0.00079817, -0.0043920, -0.014019, -0.039763, -0.10853, -0.29221", \
                        "0.00039962, -0.00092760, -0.0044976, -0.014098, -0.039821, -0.10858, -0.29225", \
                        "0.00023959, -0.0010821, -0.0046296, -0.014191, -0.039878, -0.10862, -0.29228", \
                        "0.00015185, -0.0011805, -0.0047391, -0.014290, -0.039939, -0.10865, -0.29230", \
                        "0.00039632, -0.00097586, -0.0046134, -0.014256, -0.039954, -0.10866, -0.29230", \
                        "0.0014963, 0.000057863, -0.0037272, -0.013626, -0.039609, -0.10850, -0.29222");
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
                    values ("0.085436, 0.10196, 0.14507, 0.25764, 0.55548, 1.3492, 3.4678", \
                        "0.089482, 0.10615, 0.14949, 0.26271, 0.56114, 1.3551, 3.4738", \
                        "0.10139, 0.11770, 0.16098, 0.27445, 0.57360, 1.3681, 3.4871", \
                        "0.12807, 0.14428, 0.18698, 0.30015, 0.59964, 1.3950, 3.5145", \
                        "0.18055, 0.20006, 0.24651, 0.35935, 0.65851, 1.4543, 3.5746", \
                        "0.26928, 0.29721, 0.35987, 0.49349, 0.79558, 1.5915, 3.7125", \
                        "0.42011, 0.46211, 0.55591, 0.74318, 1.1063, 1.9097, 4.0313");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020441, 0.023892, 0.032604, 0.054708, 0.11224, 0.26468, 0.67043", \
                        "0.025327, 0.028714, 0.037388, 0.059502, 0.11707, 0.26949, 0.67530", \
                        "0.036242, 0.040137, 0.048882, 0.070844, 0.12843, 0.28085, 0.68658", \
                        "0.051384, 0.057345, 0.070699, 0.097379, 0.15484, 0.30715, 0.71292", \
                        "0.068372, 0.077656, 0.098578, 0.14018, 0.21537, 0.36802, 0.77343", \
                        "0.078573, 0.093204, 0.12609, 0.19187, 0.30977, 0.50823, 0.91355", \
                        "0.056274, 0.079205, 0.13111, 0.23544, 0.42237, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076097, 0.097836, 0.15569, 0.30950, 0.71983, 1.8154, 4.7413", \
                        "0.075998, 0.097761, 0.15571, 0.30939, 0.71978, 1.8155, 4.7415", \
                        "0.076027, 0.097790, 0.15557, 0.30954, 0.71982, 1.8155, 4.7415", \
                        "0.077761, 0.098246, 0.15564, 0.30943, 0.71975, 1.8155, 4.7415", \
                        "0.096765, 0.11451, 0.16491, 0.31066, 0.71969, 1.8155, 4.7414", \
                        "0.14121, 0.16168, 0.21208, 0.34091, 0.72374, 1.8155, 4.7414", \
                        "0.22725, 0.25333, 0.31495, 0.45516, 0.79616, 1.8217, 4.7415");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017324, 0.021424, 0.032235, 0.061078, 0.13817, 0.34368, 0.89080", \
                        "0.017243, 0.021149, 0.032091, 0.061083, 0.13821, 0.34372, 0.89104", \
                        "0.022360, 0.025282, 0.034244, 0.061207, 0.13823, 0.34373, 0.89062", \
                        "0.035329, 0.039411, 0.048799, 0.070427, 0.13951, 0.34348, 0.89097", \
                        "0.058557, 0.064714, 0.078458, 0.10631, 0.16327, 0.34565, 0.89064", \
                        "0.099652, 0.10965, 0.13077, 0.17184, 0.24774, 0.39850, 0.89305", \
                        "0.17250, 0.18870, 0.22268, 0.28715, 0.40026, 0.59600, 1.0002");
                }
            }
        }
    }
}
