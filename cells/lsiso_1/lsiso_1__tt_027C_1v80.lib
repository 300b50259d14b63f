/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80") {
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
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
            value : 0.023613;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.027147;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.028292;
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
            capacitance : 0.0047383;
            rise_capacitance : 0.0047371;
            fall_capacitance : 0.0047395;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021707;
            rise_capacitance : 0.0021673;
            fall_capacitance : 0.0021741;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057903;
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079818, 0.096323, 0.13834, 0.24678, 0.53197, 1.2912, 3.3175", \
                        "0.084202, 0.10062, 0.14263, 0.25135, 0.53686, 1.2962, 3.3227", \
                        "0.093727, 0.10996, 0.15196, 0.26103, 0.54715, 1.3069, 3.3335", \
                        "0.11028, 0.12638, 0.16812, 0.27721, 0.56387, 1.3243, 3.3512", \
                        "0.13637, 0.15245, 0.19398, 0.30285, 0.58968, 1.3507, 3.3782", \
                        "0.17863, 0.19466, 0.23578, 0.34404, 0.63076, 1.3921, 3.4203", \
                        "0.25407, 0.27054, 0.31107, 0.41815, 0.70375, 1.4652, 3.4938");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23453, 0.24206, 0.25800, 0.28910, 0.35129, 0.49281, 0.85851", \
                        "0.23545, 0.24295, 0.25885, 0.28996, 0.35215, 0.49373, 0.85940", \
                        "0.24567, 0.25317, 0.26903, 0.30009, 0.36230, 0.50387, 0.86957", \
                        "0.27555, 0.28302, 0.29886, 0.32991, 0.39211, 0.53364, 0.89935", \
                        "0.33356, 0.34103, 0.35686, 0.38788, 0.45009, 0.59166, 0.95742", \
                        "0.42818, 0.43568, 0.45161, 0.48287, 0.54553, 0.68742, 1.0530", \
                        "0.58703, 0.59454, 0.61042, 0.64157, 0.70398, 0.84607, 1.2129");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064270, 0.084732, 0.13939, 0.28553, 0.67628, 1.7199, 4.5071", \
                        "0.064318, 0.084760, 0.13939, 0.28542, 0.67628, 1.7200, 4.5071", \
                        "0.064355, 0.084801, 0.13933, 0.28549, 0.67628, 1.7200, 4.5070", \
                        "0.064668, 0.085015, 0.13943, 0.28555, 0.67630, 1.7200, 4.5070", \
                        "0.065807, 0.085966, 0.14030, 0.28582, 0.67617, 1.7200, 4.5070", \
                        "0.069646, 0.088371, 0.14113, 0.28647, 0.67674, 1.7200, 4.5070", \
                        "0.081476, 0.096616, 0.14389, 0.28674, 0.67709, 1.7205, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032580, 0.037185, 0.047859, 0.072842, 0.13467, 0.30495, 0.78116", \
                        "0.032605, 0.037176, 0.047879, 0.072848, 0.13468, 0.30499, 0.78117", \
                        "0.032599, 0.037231, 0.047852, 0.072889, 0.13472, 0.30502, 0.78119", \
                        "0.032594, 0.037237, 0.047868, 0.072883, 0.13469, 0.30496, 0.78116", \
                        "0.032658, 0.037252, 0.047952, 0.072901, 0.13469, 0.30497, 0.78117", \
                        "0.032955, 0.037595, 0.048354, 0.073508, 0.13547, 0.30534, 0.78114", \
                        "0.032783, 0.037397, 0.048167, 0.073227, 0.13521, 0.30600, 0.78257");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026073, 0.027564, 0.031357, 0.041159, 0.067025, 0.13580, 0.31777", \
                        "0.025985, 0.027461, 0.031252, 0.041091, 0.066979, 0.13577, 0.31773", \
                        "0.025973, 0.027423, 0.031217, 0.041101, 0.067023, 0.13586, 0.31786", \
                        "0.026682, 0.028106, 0.031871, 0.041747, 0.067736, 0.13663, 0.31871", \
                        "0.029176, 0.030583, 0.034303, 0.044142, 0.070165, 0.13913, 0.32135", \
                        "0.035473, 0.036841, 0.040516, 0.050286, 0.076278, 0.14529, 0.32780", \
                        "0.050481, 0.051784, 0.055352, 0.065024, 0.090913, 0.15995, 0.34292");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044887, 0.043685, 0.040378, 0.031064, 0.0055023, -0.063256, -0.24705", \
                        "0.043634, 0.042404, 0.039074, 0.029772, 0.0042194, -0.064516, -0.24838", \
                        "0.042650, 0.041425, 0.038085, 0.028761, 0.0031934, -0.065515, -0.24917", \
                        "0.042173, 0.040952, 0.037593, 0.028255, 0.0026930, -0.066012, -0.24969", \
                        "0.042583, 0.041354, 0.037989, 0.028644, 0.0030962, -0.065607, -0.24926", \
                        "0.043903, 0.042666, 0.039297, 0.029945, 0.0043895, -0.064302, -0.24795", \
                        "0.047005, 0.045754, 0.042393, 0.033048, 0.0074805, -0.061213, -0.24484");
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
                    values ("0.079818, 0.096323, 0.13834, 0.24678, 0.53197, 1.2912, 3.3175", \
                        "0.084202, 0.10062, 0.14263, 0.25135, 0.53686, 1.2962, 3.3227", \
                        "0.093727, 0.10996, 0.15196, 0.26103, 0.54715, 1.3069, 3.3335", \
                        "0.11028, 0.12638, 0.16812, 0.27721, 0.56387, 1.3243, 3.3512", \
                        "0.13637, 0.15245, 0.19398, 0.30285, 0.58968, 1.3507, 3.3782", \
                        "0.17863, 0.19466, 0.23578, 0.34404, 0.63076, 1.3921, 3.4203", \
                        "0.25407, 0.27054, 0.31107, 0.41815, 0.70375, 1.4652, 3.4938");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23453, 0.24206, 0.25800, 0.28910, 0.35129, 0.49281, 0.85851", \
                        "0.23545, 0.24295, 0.25885, 0.28996, 0.35215, 0.49373, 0.85940", \
                        "0.24567, 0.25317, 0.26903, 0.30009, 0.36230, 0.50387, 0.86957", \
                        "0.27555, 0.28302, 0.29886, 0.32991, 0.39211, 0.53364, 0.89935", \
                        "0.33356, 0.34103, 0.35686, 0.38788, 0.45009, 0.59166, 0.95742", \
                        "0.42818, 0.43568, 0.45161, 0.48287, 0.54553, 0.68742, 1.0530", \
                        "0.58703, 0.59454, 0.61042, 0.64157, 0.70398, 0.84607, 1.2129");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064270, 0.084732, 0.13939, 0.28553, 0.67628, 1.7199, 4.5071", \
                        "0.064318, 0.084760, 0.13939, 0.28542, 0.67628, 1.7200, 4.5071", \
                        "0.064355, 0.084801, 0.13933, 0.28549, 0.67628, 1.7200, 4.5070", \
                        "0.064668, 0.085015, 0.13943, 0.28555, 0.67630, 1.7200, 4.5070", \
                        "0.065807, 0.085966, 0.14030, 0.28582, 0.67617, 1.7200, 4.5070", \
                        "0.069646, 0.088371, 0.14113, 0.28647, 0.67674, 1.7200, 4.5070", \
                        "0.081476, 0.096616, 0.14389, 0.28674, 0.67709, 1.7205, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032580, 0.037185, 0.047859, 0.072842, 0.13467, 0.30495, 0.78116", \
                        "0.032605, 0.037176, 0.047879, 0.072848, 0.13468, 0.30499, 0.78117", \
                        "0.032599, 0.037231, 0.047852, 0.072889, 0.13472, 0.30502, 0.78119", \
                        "0.032594, 0.037237, 0.047868, 0.072883, 0.13469, 0.30496, 0.78116", \
                        "0.032658, 0.037252, 0.047952, 0.072901, 0.13469, 0.30497, 0.78117", \
                        "0.032955, 0.037595, 0.048354, 0.073508, 0.13547, 0.30534, 0.78114", \
                        "0.032783, 0.037397, 0.048167, 0.073227, 0.13521, 0.30600, 0.78257");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074224, 0.089982, 0.13109, 0.23864, 0.52353, 1.2826, 3.3090", \
                        "0.078592, 0.094308, 0.13559, 0.24373, 0.52917, 1.2886, 3.3151", \
                        "0.090808, 0.10628, 0.14726, 0.25548, 0.54158, 1.3016, 3.3284", \
                        "0.11768, 0.13302, 0.17371, 0.28149, 0.56771, 1.3285, 3.3559", \
                        "0.16811, 0.18747, 0.23316, 0.34117, 0.62700, 1.3881, 3.4162", \
                        "0.25223, 0.28074, 0.34358, 0.47462, 0.76485, 1.5259, 3.5546", \
                        "0.39404, 0.43768, 0.53316, 0.71990, 1.0746, 1.8455, 3.8746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017314, 0.020424, 0.028265, 0.048145, 0.099891, 0.23702, 0.60245", \
                        "0.022315, 0.025329, 0.033101, 0.052970, 0.10472, 0.24185, 0.60733", \
                        "0.032397, 0.036228, 0.044679, 0.064359, 0.11609, 0.25319, 0.61867", \
                        "0.045513, 0.051462, 0.064552, 0.090356, 0.14259, 0.27958, 0.64496", \
                        "0.059137, 0.068462, 0.089185, 0.12973, 0.20197, 0.34083, 0.70582", \
                        "0.064232, 0.078969, 0.11188, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034342, 0.057673, 0.10987, 0.21286, 0.39411, 0.69249, 1.1732");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063161, 0.083820, 0.13884, 0.28540, 0.67620, 1.7199, 4.5072", \
                        "0.063159, 0.083825, 0.13885, 0.28520, 0.67626, 1.7200, 4.5070", \
                        "0.063187, 0.083825, 0.13883, 0.28522, 0.67617, 1.7199, 4.5071", \
                        "0.065794, 0.085198, 0.13892, 0.28520, 0.67616, 1.7199, 4.5072", \
                        "0.084767, 0.10243, 0.14952, 0.28704, 0.67619, 1.7200, 4.5072", \
                        "0.12770, 0.14817, 0.19747, 0.31955, 0.68137, 1.7199, 4.5072", \
                        "0.21030, 0.23622, 0.29740, 0.43400, 0.75799, 1.7281, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013500, 0.017135, 0.026605, 0.051747, 0.11901, 0.29905, 0.77976", \
                        "0.013760, 0.017114, 0.026453, 0.051715, 0.11901, 0.29905, 0.77984", \
                        "0.019245, 0.021954, 0.029274, 0.052123, 0.11902, 0.29904, 0.77985", \
                        "0.030838, 0.034964, 0.043927, 0.062775, 0.12091, 0.29908, 0.77983", \
                        "0.051698, 0.057959, 0.071561, 0.097989, 0.14816, 0.30291, 0.77992", \
                        "0.088568, 0.099054, 0.12037, 0.16085, 0.23166, 0.36241, 0.78505", \
                        "0.15543, 0.17189, 0.20680, 0.27038, 0.37888, 0.56094, 0.90602");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010261, 0.011681, 0.015406, 0.025149, 0.050989, 0.11974, 0.30171", \
                        "0.010089, 0.011497, 0.015224, 0.025040, 0.050928, 0.11972, 0.30171", \
                        "0.0099395, 0.011339, 0.015046, 0.024874, 0.050829, 0.11967, 0.30170", \
                        "0.0098510, 0.011234, 0.014913, 0.024676, 0.050645, 0.11957, 0.30166", \
                        "0.0097860, 0.011160, 0.014819, 0.024544, 0.050458, 0.11941, 0.30166", \
                        "0.0098021, 0.011163, 0.014794, 0.024477, 0.050334, 0.11924, 0.30166", \
                        "0.010437, 0.011716, 0.015216, 0.024742, 0.050430, 0.11921, 0.30180");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00067507, -0.00066784, -0.0042712, -0.013924, -0.039670, -0.10845, -0.29211", \
                        "0.00055456, -0.00076705, -0.0043663, -0.013995, -0.039739, -0.10854, -0.29219", \
                        "0.00042002, -0.00090649, -0.0044793, -0.014073, -0.039784, -0.10858, -0.29228", \
                        "0.00025368, -0.0010558, -0.0046054, -0.014165, -0.039851, -0.10858, -0.29225", \
                        "0.00018500, -0.0011473, -0.0047108, -0.014262, -0.039915, -0.10862, -0.29226", \
                        "0.00045848, -0.00091775, -0.0045623, -0.014215, -0.039919, -0.10863, -0.29227", \
                        "0.0016187, 0.00017304, -0.0036248, -0.013544, -0.039551, -0.10846, -0.29218");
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
                    values ("0.074224, 0.089982, 0.13109, 0.23864, 0.52353, 1.2826, 3.3090", \
                        "0.078592, 0.094308, 0.13559, 0.24373, 0.52917, 1.2886, 3.3151", \
                        "0.090808, 0.10628, 0.14726, 0.25548, 0.54158, 1.3016, 3.3284", \
                        "0.11768, 0.13302, 0.17371, 0.28149, 0.56771, 1.3285, 3.3559", \
                        "0.16811, 0.18747, 0.23316, 0.34117, 0.62700, 1.3881, 3.4162", \
                        "0.25223, 0.28074, 0.34358, 0.47462, 0.76485, 1.5259, 3.5546", \
                        "0.39404, 0.43768, 0.53316, 0.71990, 1.0746, 1.8455, 3.8746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017314, 0.020424, 0.028265, 0.048145, 0.099891, 0.23702, 0.60245", \
                        "0.022315, 0.025329, 0.033101, 0.052970, 0.10472, 0.24185, 0.60733", \
                        "0.032397, 0.036228, 0.044679, 0.064359, 0.11609, 0.25319, 0.61867", \
                        "0.045513, 0.051462, 0.064552, 0.090356, 0.14259, 0.27958, 0.64496", \
                        "0.059137, 0.068462, 0.089185, 0.12973, 0.20197, 0.34083, 0.70582", \
                        "0.064232, 0.078969, 0.11188, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034342, 0.057673, 0.10987, 0.21286, 0.39411, 0.69249, 1.1732");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063161, 0.083820, 0.13884, 0.28540, 0.67620, 1.7199, 4.5072", \
                        "0.063159, 0.083825, 0.13885, 0.28520, 0.67626, 1.7200, 4.5070", \
                        "0.063187, 0.083825, 0.13883, 0.28522, 0.67617, 1.7199, 4.5071", \
                        "0.065794, 0.085198, 0.13892, 0.28520, 0.67616, 1.7199, 4.5072", \
                        "0.084767, 0.10243, 0.14952, 0.28704, 0.67619, 1.7200, 4.5072", \
                        "0.12770, 0.14817, 0.19747, 0.31955, 0.68137, 1.7199, 4.5072", \
                        "0.21030, 0.23622, 0.29740, 0.43400, 0.75799, 1.7281, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013500, 0.017135, 0.026605, 0.051747, 0.11901, 0.29905, 0.77976", \
                        "0.013760, 0.017114, 0.026453, 0.051715, 0.11901, 0.29905, 0.77984", \
                        "0.019245, 0.021954, 0.029274, 0.052123, 0.11902, 0.29904, 0.77985", \
                        "0.030838, 0.034964, 0.043927, 0.062775, 0.12091, 0.29908, 0.77983", \
                        "0.051698, 0.057959, 0.071561, 0.097989, 0.14816, 0.30291, 0.77992", \
                        "0.088568, 0.099054, 0.12037, 0.16085, 0.23166, 0.36241, 0.78505", \
                        "0.15543, 0.17189, 0.20680, 0.27038, 0.37888, 0.56094, 0.90602");
                }
            }
        }
    }
}
