/* folsa_dfbbp_tg_1 at tt_025C_1v80, written by folsa char from build/extracted/folsa_dfbbp_tg_1.spice; do not edit */
library ("folsa_tt_025C_1v80") {
    /* internal_power: an input pin carries the energy of its edges that leave the outputs alone,
       each from the state that takes the most. An edge that switches outputs carries the rest of
       its energy on their arcs, an equal share on each output that it switches. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.2;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_x1_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
    }
    power_lut_template ("energy_x1_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
    }
    lu_table_template ("delay_x2_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.3");
    }
    power_lut_template ("energy_x2_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.3");
    }
    lu_table_template ("delay_x1_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
        index_2 ("0.0005, 0.004, 0.01, 0.06, 0.15");
    }
    power_lut_template ("energy_x1_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
        index_2 ("0.0005, 0.004, 0.01, 0.06, 0.15");
    }
    power_lut_template ("energy_input_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
    }
    power_lut_template ("energy_async_5") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.01, 0.15, 1.2");
        index_2 ("0.01, 0.15, 1.2");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.15, 1.2");
    }
    cell ("folsa_dfbbp_tg_1") {
        area : 35.034;
        cell_leakage_power : 0.028845;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.0096792;
        }
        leakage_power () {
            when : "!CLK&!D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.031295;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.027348;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&!Q&Q_N";
            value : 0.031395;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&Q&!Q_N";
            value : 0.027407;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.01774;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.027399;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.035293;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&SET_B&!Q&Q_N";
            value : 0.039497;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&SET_B&Q&!Q_N";
            value : 0.035392;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.0096796;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.031295;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.027307;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&SET_B&!Q&Q_N";
            value : 0.031395;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&SET_B&Q&!Q_N";
            value : 0.027406;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.017783;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.039399;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.035293;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&SET_B&!Q&Q_N";
            value : 0.039499;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&SET_B&Q&!Q_N";
            value : 0.035393;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
            preset : "!SET_B";
            clear_preset_var1 : "L";
            clear_preset_var2 : "L";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015897;
            rise_capacitance : 0.0015896;
            fall_capacitance : 0.0015898;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.01765, 0.017594, 0.017464, 0.017264, 0.01712, 0.017105, 0.017381");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.023259, 0.023085, 0.022912, 0.022775, 0.022676, 0.02268, 0.022936");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.18869, 0.1958, 0.31059");
                }
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.35208, 0.37614, 1.0139");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015204;
            rise_capacitance : 0.0015203;
            fall_capacitance : 0.0015205;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.023961, 0.023906, 0.023828, 0.023739, 0.023644, 0.023607, 0.023785");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.029461, 0.029332, 0.029209, 0.029101, 0.029032, 0.029055, 0.029285");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.089063, 0.061354, 0.051829", \
                            "0.13646, 0.10857, 0.098043", \
                            "0.28626, 0.24702, 0.21913");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.22031, 0.16636, 0.040802", \
                            "0.28521, 0.23052, 0.10802", \
                            "0.72508, 0.67436, 0.54967");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.07207, -0.047279, -0.042083", \
                            "-0.11874, -0.094674, -0.087018", \
                            "-0.25641, -0.22292, -0.20323");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.1834, -0.13309, -0.0084009", \
                            "-0.24757, -0.1978, -0.0753", \
                            "-0.6857, -0.63594, -0.51289");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025071;
            rise_capacitance : 0.0025072;
            fall_capacitance : 0.0025069;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.0018733, 0.0017233, 0.0016324, 0.0015981, 0.0018269");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.010004, 0.0097284, 0.0096531, 0.0097496, 0.010083");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.27129, -0.31795, -0.45996", \
                            "-0.29171, -0.33819, -0.47887", \
                            "-0.5532, -0.59531, -0.7159");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.27187, 0.31854, 0.46141", \
                            "0.29229, 0.33878, 0.47946", \
                            "0.55465, 0.59581, 0.71639");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.28054, 0.36257, 1.0483");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025504;
            rise_capacitance : 0.0025506;
            fall_capacitance : 0.0025502;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.011046, 0.010926, 0.010804, 0.010623, 0.010759");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.018378, 0.018124, 0.018011, 0.017956, 0.018232");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.075586, -0.12663, -0.27296", \
                            "-0.052253, -0.10257, -0.24229", \
                            "0.040397, -0.0093688, -0.14062");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.076172, 0.12721, 0.27355", \
                            "0.052839, 0.10315, 0.24288", \
                            "-0.039811, 0.010912, 0.14134");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.31438, 0.40406, 1.1366");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_x1_7x7") {
                    values ("0.33292, 0.34674, 0.37569, 0.43691, 0.58298, 0.9101, 1.7439", \
                            "0.34039, 0.35424, 0.38324, 0.44441, 0.58983, 0.91695, 1.7507", \
                            "0.35506, 0.36891, 0.39793, 0.45929, 0.60494, 0.93208, 1.7658", \
                            "0.38256, 0.39642, 0.42546, 0.48686, 0.63277, 0.9599, 1.7937", \
                            "0.42122, 0.43508, 0.46413, 0.52559, 0.67154, 0.99864, 1.8324", \
                            "0.47008, 0.48394, 0.51299, 0.57442, 0.72038, 1.0475, 1.8813", \
                            "0.52395, 0.53781, 0.56685, 0.62829, 0.77423, 1.1014, 1.9351");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.037527, 0.050204, 0.081466, 0.15906, 0.35657, 0.81356, 1.9989", \
                            "0.037522, 0.050237, 0.081451, 0.1591, 0.35657, 0.81355, 1.9989", \
                            "0.037518, 0.050238, 0.08144, 0.15916, 0.35653, 0.81355, 1.9989", \
                            "0.037519, 0.050209, 0.08144, 0.15915, 0.3565, 0.81356, 1.9989", \
                            "0.037509, 0.050233, 0.081437, 0.15907, 0.35659, 0.81359, 1.9988", \
                            "0.037522, 0.050197, 0.08142, 0.15914, 0.35661, 0.8136, 1.9988", \
                            "0.037508, 0.050226, 0.081442, 0.15916, 0.35649, 0.81363, 1.9989");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.41121, 0.42359, 0.44708, 0.48897, 0.5717, 0.72883, 1.1028", \
                            "0.41862, 0.43102, 0.45455, 0.49636, 0.57895, 0.73609, 1.1101", \
                            "0.43336, 0.44578, 0.46934, 0.51145, 0.59432, 0.75147, 1.1255", \
                            "0.46175, 0.47416, 0.49774, 0.53984, 0.62248, 0.77963, 1.1536", \
                            "0.50143, 0.51385, 0.53743, 0.57956, 0.66262, 0.81975, 1.1937", \
                            "0.55136, 0.56379, 0.58736, 0.62948, 0.71248, 0.86961, 1.2436", \
                            "0.60627, 0.61869, 0.64227, 0.68436, 0.76724, 0.92438, 1.2984");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.035094, 0.04341, 0.060707, 0.097173, 0.17952, 0.35493, 0.8335", \
                            "0.035089, 0.043396, 0.060731, 0.09722, 0.1795, 0.35495, 0.83351", \
                            "0.035098, 0.043395, 0.060733, 0.097222, 0.17939, 0.355, 0.83355", \
                            "0.035087, 0.0434, 0.060735, 0.097207, 0.17929, 0.35502, 0.83357", \
                            "0.035085, 0.043398, 0.060715, 0.097235, 0.17953, 0.3549, 0.83351", \
                            "0.035089, 0.043392, 0.060725, 0.097188, 0.1795, 0.35489, 0.83351", \
                            "0.035085, 0.043393, 0.060731, 0.097176, 0.17946, 0.35488, 0.83357");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.46852, 0.50965, 0.56527, 1.0264, 1.8586", \
                            "0.49536, 0.53679, 0.59325, 1.053, 1.8852", \
                            "0.53253, 0.57397, 0.63049, 1.0906, 1.9228", \
                            "0.74474, 0.78618, 0.84274, 1.3031, 2.1353", \
                            "1.0029, 1.044, 1.0995, 1.5582, 2.3903");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.039611, 0.082017, 0.15632, 0.81055, 1.9985", \
                            "0.039608, 0.082037, 0.15628, 0.81051, 1.9986", \
                            "0.039625, 0.082031, 0.15631, 0.81058, 1.9986", \
                            "0.039673, 0.082051, 0.15635, 0.81059, 1.9986", \
                            "0.040714, 0.082831, 0.15683, 0.81059, 1.9986");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.16795, 0.20341, 0.24376, 0.48406, 0.85734", \
                            "0.19446, 0.23021, 0.27139, 0.5104, 0.88369", \
                            "0.23176, 0.26747, 0.30871, 0.54804, 0.92134", \
                            "0.43437, 0.47374, 0.51695, 0.75732, 1.1306", \
                            "0.63436, 0.68427, 0.73645, 0.98871, 1.3617");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.035232, 0.059948, 0.095627, 0.35474, 0.83186", \
                            "0.035233, 0.059986, 0.095713, 0.3548, 0.83181", \
                            "0.03523, 0.06001, 0.09567, 0.35477, 0.83188", \
                            "0.042447, 0.066327, 0.10006, 0.35476, 0.83182", \
                            "0.057644, 0.085676, 0.12035, 0.35909, 0.83188");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.014301, 0.014361, 0.014542, 0.014775, 0.015095, 0.015216, 0.015276", \
                            "0.014305, 0.014375, 0.01454, 0.014771, 0.015028, 0.015155, 0.015213", \
                            "0.014313, 0.014383, 0.014553, 0.014793, 0.014919, 0.015046, 0.015106", \
                            "0.014294, 0.014364, 0.014532, 0.014768, 0.015052, 0.015183, 0.015245", \
                            "0.014254, 0.014324, 0.014493, 0.014739, 0.014946, 0.015073, 0.015133", \
                            "0.014196, 0.014265, 0.014437, 0.014676, 0.014899, 0.015024, 0.015085", \
                            "0.014124, 0.014193, 0.014365, 0.014606, 0.014841, 0.014969, 0.015031");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.016893, 0.016945, 0.017105, 0.017338, 0.017643, 0.017798, 0.017869", \
                            "0.016893, 0.016953, 0.017096, 0.017332, 0.017577, 0.017721, 0.017795", \
                            "0.01689, 0.016952, 0.017098, 0.017331, 0.017503, 0.017649, 0.017719", \
                            "0.016894, 0.016956, 0.017103, 0.017338, 0.017625, 0.01777, 0.017842", \
                            "0.016915, 0.016976, 0.017124, 0.017367, 0.017597, 0.017742, 0.017812", \
                            "0.016949, 0.017011, 0.017158, 0.017402, 0.017672, 0.017819, 0.01789", \
                            "0.017005, 0.017067, 0.017214, 0.017455, 0.017707, 0.017854, 0.017925");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.0094349, 0.0095774, 0.0097588, 0.010174, 0.010224", \
                            "0.0094664, 0.0096087, 0.0098019, 0.01019, 0.010227", \
                            "0.0094695, 0.0096102, 0.0098017, 0.010201, 0.010245", \
                            "0.0093993, 0.0095003, 0.0096643, 0.01007, 0.010137", \
                            "0.0093601, 0.0093946, 0.0095136, 0.009899, 0.009997");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.01488, 0.015074, 0.015287, 0.015716, 0.015806", \
                            "0.014915, 0.015108, 0.015335, 0.015727, 0.015808", \
                            "0.014889, 0.015075, 0.015302, 0.015716, 0.015803", \
                            "0.014654, 0.014781, 0.014983, 0.015409, 0.01552", \
                            "0.014533, 0.014596, 0.014758, 0.015192, 0.015327");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_x1_7x7") {
                    values ("0.56611, 0.57908, 0.60621, 0.66403, 0.80478, 1.1294, 1.9629", \
                            "0.57352, 0.58651, 0.61369, 0.67142, 0.81203, 1.1367, 1.9701", \
                            "0.58827, 0.60127, 0.62848, 0.68648, 0.8274, 1.1521, 1.9855", \
                            "0.61665, 0.62965, 0.65688, 0.71488, 0.85556, 1.1803, 2.0137", \
                            "0.65634, 0.66935, 0.69658, 0.75461, 0.89572, 1.2204, 2.0538", \
                            "0.70628, 0.71928, 0.74651, 0.80454, 0.94557, 1.2702, 2.1037", \
                            "0.7612, 0.77421, 0.80143, 0.85945, 1.0003, 1.325, 2.1585");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.038655, 0.051233, 0.081696, 0.15626, 0.35044, 0.8111, 1.9991", \
                            "0.038661, 0.051237, 0.081681, 0.15629, 0.35043, 0.81109, 1.9991", \
                            "0.038675, 0.051234, 0.081663, 0.15633, 0.35039, 0.8111, 1.9991", \
                            "0.03866, 0.051248, 0.081686, 0.15634, 0.35035, 0.81112, 1.9991", \
                            "0.03866, 0.051248, 0.081685, 0.1563, 0.35046, 0.81111, 1.9991", \
                            "0.038673, 0.051247, 0.08167, 0.15633, 0.35046, 0.81111, 1.9991", \
                            "0.038655, 0.051248, 0.081678, 0.1563, 0.35047, 0.81117, 1.9991");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.49546, 0.50695, 0.5285, 0.56707, 0.64284, 0.79345, 1.1673", \
                            "0.50293, 0.51445, 0.53606, 0.57456, 0.64969, 0.8003, 1.1741", \
                            "0.5176, 0.52912, 0.55075, 0.58944, 0.6648, 0.81541, 1.1892", \
                            "0.54509, 0.55662, 0.57827, 0.61702, 0.69261, 0.8432, 1.217", \
                            "0.58374, 0.59527, 0.61692, 0.65573, 0.7314, 0.88198, 1.2558", \
                            "0.6326, 0.64412, 0.66578, 0.70457, 0.78022, 0.9308, 1.3046", \
                            "0.68646, 0.69798, 0.71964, 0.75843, 0.83404, 0.98464, 1.3585");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.035338, 0.04307, 0.058874, 0.09071, 0.16588, 0.34651, 0.83369", \
                            "0.03534, 0.043079, 0.05887, 0.090706, 0.16587, 0.34652, 0.83369", \
                            "0.035325, 0.043079, 0.058839, 0.090617, 0.16572, 0.34654, 0.8337", \
                            "0.035325, 0.043078, 0.058841, 0.090469, 0.16574, 0.34649, 0.8337", \
                            "0.035339, 0.043076, 0.058804, 0.090712, 0.16605, 0.34643, 0.83362", \
                            "0.035335, 0.043064, 0.058803, 0.090575, 0.16609, 0.34643, 0.83362", \
                            "0.035338, 0.043083, 0.058835, 0.090569, 0.16599, 0.34646, 0.83369");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.22402, 0.26314, 0.30874, 0.57485, 0.94964", \
                            "0.25081, 0.29023, 0.33664, 0.60147, 0.97627", \
                            "0.28804, 0.32745, 0.37391, 0.63903, 1.0138", \
                            "0.50125, 0.54079, 0.58722, 0.8524, 1.2273", \
                            "0.73442, 0.78286, 0.83578, 1.1093, 1.4841");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.042132, 0.068839, 0.11091, 0.37254, 0.83498", \
                            "0.042138, 0.068898, 0.1108, 0.37246, 0.835", \
                            "0.042112, 0.068895, 0.11091, 0.37256, 0.835", \
                            "0.044088, 0.06983, 0.11149, 0.37234, 0.83495", \
                            "0.059354, 0.086442, 0.12691, 0.37604, 0.83515");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.36393, 0.41558, 0.47812, 0.94541, 1.7788", \
                            "0.39055, 0.4425, 0.50587, 0.97183, 1.8052", \
                            "0.42766, 0.47963, 0.54309, 1.0093, 1.8427", \
                            "0.6351, 0.68664, 0.74987, 1.2161, 2.0496", \
                            "0.8636, 0.91445, 0.97644, 1.4412, 2.2745");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.05257, 0.095455, 0.16552, 0.81141, 1.9991", \
                            "0.052571, 0.095458, 0.16557, 0.81135, 1.9991", \
                            "0.052568, 0.09546, 0.16551, 0.81144, 1.9991", \
                            "0.052704, 0.09552, 0.16569, 0.8114, 1.9991", \
                            "0.054411, 0.096572, 0.16633, 0.81146, 1.9991");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.016893, 0.016945, 0.017105, 0.017338, 0.017643, 0.017798, 0.017869", \
                            "0.016893, 0.016953, 0.017096, 0.017332, 0.017577, 0.017721, 0.017795", \
                            "0.01689, 0.016952, 0.017098, 0.017331, 0.017503, 0.017649, 0.017719", \
                            "0.016894, 0.016956, 0.017103, 0.017338, 0.017625, 0.01777, 0.017842", \
                            "0.016915, 0.016976, 0.017124, 0.017367, 0.017597, 0.017742, 0.017812", \
                            "0.016949, 0.017011, 0.017158, 0.017402, 0.017672, 0.017819, 0.01789", \
                            "0.017005, 0.017067, 0.017214, 0.017455, 0.017707, 0.017854, 0.017925");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.014301, 0.014361, 0.014542, 0.014775, 0.015095, 0.015216, 0.015276", \
                            "0.014305, 0.014375, 0.01454, 0.014771, 0.015028, 0.015155, 0.015213", \
                            "0.014313, 0.014383, 0.014553, 0.014793, 0.014919, 0.015046, 0.015106", \
                            "0.014294, 0.014364, 0.014532, 0.014768, 0.015052, 0.015183, 0.015245", \
                            "0.014254, 0.014324, 0.014493, 0.014739, 0.014946, 0.015073, 0.015133", \
                            "0.014196, 0.014265, 0.014437, 0.014676, 0.014899, 0.015024, 0.015085", \
                            "0.014124, 0.014193, 0.014365, 0.014606, 0.014841, 0.014969, 0.015031");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.0094349, 0.0095774, 0.0097588, 0.010174, 0.010224", \
                            "0.0094664, 0.0096087, 0.0098019, 0.01019, 0.010227", \
                            "0.0094695, 0.0096102, 0.0098017, 0.010201, 0.010245", \
                            "0.0093993, 0.0095003, 0.0096643, 0.01007, 0.010137", \
                            "0.0093601, 0.0093946, 0.0095136, 0.009899, 0.009997");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.01488, 0.015074, 0.015287, 0.015716, 0.015806", \
                            "0.014915, 0.015108, 0.015335, 0.015727, 0.015808", \
                            "0.014889, 0.015075, 0.015302, 0.015716, 0.015803", \
                            "0.014654, 0.014781, 0.014983, 0.015409, 0.01552", \
                            "0.014533, 0.014596, 0.014758, 0.015192, 0.015327");
                }
            }
        }
    }
}
