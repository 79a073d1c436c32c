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
        area : 36.128;
        cell_leakage_power : 0.028845;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.0096798;
        }
        leakage_power () {
            when : "!CLK&!D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.031295;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.027349;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&!Q&Q_N";
            value : 0.031395;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&Q&!Q_N";
            value : 0.027408;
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
            value : 0.035393;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.0096802;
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
            value : 0.027407;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.017784;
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
            value : 0.039498;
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
            capacitance : 0.0015843;
            rise_capacitance : 0.0015842;
            fall_capacitance : 0.0015844;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.017869, 0.017813, 0.017685, 0.017485, 0.017342, 0.017326, 0.0176");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.023567, 0.023396, 0.023224, 0.023087, 0.022989, 0.022991, 0.023246");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.209, 0.2079, 0.38674");
                }
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.40912, 0.41035, 1.0254");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015126;
            rise_capacitance : 0.0015125;
            fall_capacitance : 0.0015127;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.024241, 0.024186, 0.024109, 0.02402, 0.023926, 0.023888, 0.024064");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.029665, 0.029536, 0.029414, 0.029307, 0.029237, 0.029259, 0.029487");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.22441, 0.1566, 0.076941", \
                            "0.27181, 0.204, 0.12265", \
                            "0.4268, 0.36268, 0.25194");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.26426, 0.20811, 0.080828", \
                            "0.32842, 0.27264, 0.14727", \
                            "0.76829, 0.71566, 0.58851");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.05918, -0.035117, -0.033385", \
                            "-0.10658, -0.081966, -0.078138", \
                            "-0.22867, -0.20091, -0.19107");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.086133, -0.0453, 0.074192", \
                            "-0.15103, -0.10947, 0.0044197", \
                            "-0.54501, -0.51438, -0.4102");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025062;
            rise_capacitance : 0.0025063;
            fall_capacitance : 0.002506;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.0019663, 0.0018176, 0.0017268, 0.0016913, 0.0019187");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.010024, 0.0097494, 0.0096737, 0.009769, 0.010101");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.17871, -0.23559, -0.39491", \
                            "-0.15757, -0.21499, -0.37385", \
                            "0.16021, 0.081737, -0.13483");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.2877, 0.33436, 0.4781", \
                            "0.30009, 0.34658, 0.48822", \
                            "0.55986, 0.60101, 0.72242");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.30857, 0.3824, 1.1311");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025503;
            rise_capacitance : 0.0025505;
            fall_capacitance : 0.0025502;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.01103, 0.01091, 0.010789, 0.010607, 0.010743");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.01856, 0.018306, 0.018193, 0.018138, 0.018413");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.024023, -0.078711, -0.23284", \
                            "0.0087891, -0.047539, -0.19971", \
                            "0.14387, 0.086446, -0.067773");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.075, 0.12604, 0.27411", \
                            "0.050937, 0.1018, 0.24344", \
                            "-0.042578, 0.0081448, 0.14022");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.32501, 0.42673, 1.2971");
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
                    values ("0.33326, 0.34724, 0.37637, 0.43779, 0.58398, 0.91104, 1.7448", \
                            "0.34074, 0.35475, 0.38392, 0.44529, 0.59083, 0.9179, 1.7516", \
                            "0.35541, 0.36943, 0.39864, 0.46018, 0.60598, 0.93306, 1.7668", \
                            "0.383, 0.39702, 0.42625, 0.48783, 0.63392, 0.96099, 1.7947", \
                            "0.42189, 0.43591, 0.46515, 0.5268, 0.67292, 0.99995, 1.8337", \
                            "0.4711, 0.48512, 0.51435, 0.57597, 0.72209, 1.0491, 1.8829", \
                            "0.52546, 0.53949, 0.56872, 0.63033, 0.77646, 1.1035, 1.9373");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.037041, 0.049785, 0.081091, 0.15871, 0.35593, 0.81269, 1.998", \
                            "0.037041, 0.049801, 0.08109, 0.15875, 0.35593, 0.81269, 1.998", \
                            "0.037023, 0.049801, 0.081079, 0.15878, 0.35589, 0.81271, 1.998", \
                            "0.037021, 0.049785, 0.081077, 0.15877, 0.35585, 0.81271, 1.998", \
                            "0.037036, 0.04979, 0.0811, 0.15874, 0.35596, 0.81272, 1.9979", \
                            "0.037012, 0.049805, 0.081095, 0.15878, 0.35598, 0.81274, 1.998", \
                            "0.037026, 0.049812, 0.081094, 0.15877, 0.3559, 0.81278, 1.998");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.41313, 0.42573, 0.44948, 0.49172, 0.57491, 0.73232, 1.1063", \
                            "0.42054, 0.43315, 0.45697, 0.49913, 0.58214, 0.73955, 1.1135", \
                            "0.43529, 0.44791, 0.47177, 0.51421, 0.59749, 0.75491, 1.1289", \
                            "0.46372, 0.47634, 0.5002, 0.54262, 0.6257, 0.78312, 1.1571", \
                            "0.50359, 0.51622, 0.54008, 0.58257, 0.66603, 0.82344, 1.1974", \
                            "0.55384, 0.56647, 0.59034, 0.63278, 0.71623, 0.87363, 1.2476", \
                            "0.60924, 0.62187, 0.64573, 0.68816, 0.77156, 0.92894, 1.3029");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.034777, 0.043224, 0.060724, 0.097438, 0.17965, 0.35495, 0.83319", \
                            "0.034775, 0.043211, 0.060733, 0.097407, 0.17961, 0.35496, 0.8332", \
                            "0.034777, 0.043208, 0.060725, 0.097403, 0.17944, 0.35497, 0.83322", \
                            "0.034773, 0.043226, 0.060694, 0.097346, 0.17929, 0.35496, 0.83322", \
                            "0.034771, 0.043222, 0.060728, 0.097395, 0.17969, 0.35495, 0.83319", \
                            "0.034764, 0.04321, 0.060707, 0.097341, 0.17964, 0.35494, 0.83319", \
                            "0.034768, 0.043203, 0.060712, 0.09743, 0.17984, 0.3548, 0.83316");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.46709, 0.50871, 0.56465, 1.026, 1.8583", \
                            "0.49393, 0.53585, 0.59262, 1.0527, 1.885", \
                            "0.53109, 0.57302, 0.62986, 1.0902, 1.9225", \
                            "0.74329, 0.78522, 0.84209, 1.3027, 2.135", \
                            "1.001, 1.0427, 1.0986, 1.5576, 2.3899");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.039073, 0.081553, 0.15574, 0.80979, 1.9977", \
                            "0.039069, 0.081525, 0.15571, 0.80973, 1.9978", \
                            "0.039087, 0.081529, 0.15573, 0.80981, 1.9978", \
                            "0.039122, 0.081578, 0.15579, 0.80982, 1.9978", \
                            "0.04018, 0.082276, 0.15629, 0.80981, 1.9978");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.16795, 0.20386, 0.24451, 0.48547, 0.85877", \
                            "0.19446, 0.23067, 0.27215, 0.51182, 0.88512", \
                            "0.23176, 0.26793, 0.30946, 0.54946, 0.92277", \
                            "0.43449, 0.47437, 0.51786, 0.75887, 1.1322", \
                            "0.6347, 0.68525, 0.73785, 0.99089, 1.3639");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.034892, 0.059883, 0.095775, 0.35465, 0.83151", \
                            "0.034896, 0.059933, 0.095779, 0.35479, 0.8315", \
                            "0.034889, 0.059958, 0.095785, 0.35471, 0.83154", \
                            "0.042005, 0.066216, 0.10003, 0.35469, 0.83149", \
                            "0.057028, 0.085511, 0.12039, 0.35913, 0.83151");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.01411, 0.014167, 0.014336, 0.014555, 0.01486, 0.014978, 0.015037", \
                            "0.014115, 0.014181, 0.014333, 0.01455, 0.014799, 0.014922, 0.01498", \
                            "0.014123, 0.014189, 0.014346, 0.014572, 0.01469, 0.014812, 0.014872", \
                            "0.014104, 0.01417, 0.014327, 0.014548, 0.014824, 0.014951, 0.015011", \
                            "0.014063, 0.014129, 0.014287, 0.014518, 0.014719, 0.014842, 0.014901", \
                            "0.014005, 0.014071, 0.01423, 0.014455, 0.014672, 0.014793, 0.014853", \
                            "0.013933, 0.013998, 0.014157, 0.014384, 0.014613, 0.014736, 0.014797");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.016857, 0.016908, 0.017058, 0.017274, 0.01757, 0.017718, 0.017786", \
                            "0.016856, 0.016915, 0.01705, 0.017268, 0.017508, 0.017647, 0.017717", \
                            "0.016855, 0.016914, 0.017051, 0.017267, 0.017423, 0.017563, 0.017631", \
                            "0.016858, 0.016917, 0.017058, 0.017274, 0.017551, 0.017692, 0.017761", \
                            "0.016878, 0.016938, 0.017078, 0.017303, 0.017517, 0.017658, 0.017725", \
                            "0.016914, 0.016974, 0.017112, 0.017342, 0.017601, 0.017742, 0.01781", \
                            "0.016969, 0.017029, 0.017169, 0.017394, 0.017636, 0.017777, 0.017845");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.0092247, 0.0093631, 0.009534, 0.0099259, 0.0099779", \
                            "0.009256, 0.0093946, 0.0095775, 0.0099419, 0.0099813", \
                            "0.0092591, 0.0093962, 0.0095774, 0.0099521, 0.0099987", \
                            "0.0091894, 0.0092869, 0.0094409, 0.0098229, 0.0098902", \
                            "0.0091514, 0.0091826, 0.0092924, 0.009653, 0.00975");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.014821, 0.015008, 0.015205, 0.01561, 0.015697", \
                            "0.014855, 0.015042, 0.015253, 0.015624, 0.015702", \
                            "0.01483, 0.015009, 0.01522, 0.015609, 0.015693", \
                            "0.014595, 0.014716, 0.014901, 0.015303, 0.01541", \
                            "0.014475, 0.014532, 0.014677, 0.015088, 0.015218");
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
                    values ("0.56755, 0.58071, 0.60796, 0.66573, 0.8064, 1.131, 1.9645", \
                            "0.57496, 0.58814, 0.61545, 0.67312, 0.81363, 1.1382, 1.9717", \
                            "0.58971, 0.60291, 0.63025, 0.6882, 0.82899, 1.1536, 1.9871", \
                            "0.61814, 0.63134, 0.65869, 0.71665, 0.85723, 1.1819, 2.0153", \
                            "0.65802, 0.67122, 0.69858, 0.75656, 0.89755, 1.2222, 2.0556", \
                            "0.70827, 0.72147, 0.74883, 0.80681, 0.94773, 1.2724, 2.1058", \
                            "0.76369, 0.77689, 0.80424, 0.86221, 1.003, 1.3277, 2.1611");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.037533, 0.050132, 0.080588, 0.15514, 0.34922, 0.80981, 1.9978", \
                            "0.037524, 0.050131, 0.080566, 0.15518, 0.34921, 0.80981, 1.9978", \
                            "0.037521, 0.050134, 0.080593, 0.15522, 0.34916, 0.80984, 1.9979", \
                            "0.037526, 0.050113, 0.080599, 0.1552, 0.34911, 0.80986, 1.9979", \
                            "0.037531, 0.050107, 0.08057, 0.15522, 0.34923, 0.80982, 1.9978", \
                            "0.037506, 0.050115, 0.080597, 0.15515, 0.34923, 0.80982, 1.9978", \
                            "0.037503, 0.05014, 0.080598, 0.1551, 0.34926, 0.80988, 1.9978");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.4955, 0.50718, 0.52887, 0.56744, 0.64308, 0.79361, 1.1673", \
                            "0.50298, 0.51469, 0.53642, 0.57493, 0.64994, 0.80046, 1.1742", \
                            "0.51766, 0.52937, 0.55113, 0.58981, 0.66508, 0.8156, 1.1893", \
                            "0.54524, 0.55695, 0.57873, 0.61748, 0.69301, 0.84351, 1.2173", \
                            "0.58411, 0.59583, 0.61762, 0.65642, 0.73203, 0.88252, 1.2563", \
                            "0.63332, 0.64504, 0.66682, 0.7056, 0.78118, 0.93168, 1.3055", \
                            "0.68768, 0.69939, 0.72117, 0.75996, 0.83552, 0.98604, 1.3598");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.034315, 0.042175, 0.058132, 0.090017, 0.16514, 0.34573, 0.83292", \
                            "0.034316, 0.042197, 0.058121, 0.090005, 0.16512, 0.34573, 0.83293", \
                            "0.034322, 0.042197, 0.058078, 0.0899, 0.16496, 0.34576, 0.83294", \
                            "0.034322, 0.042184, 0.058075, 0.089805, 0.16497, 0.34571, 0.83294", \
                            "0.034315, 0.042198, 0.058098, 0.090013, 0.1653, 0.34563, 0.83286", \
                            "0.034314, 0.04218, 0.058114, 0.089812, 0.16533, 0.34565, 0.83287", \
                            "0.034323, 0.042171, 0.058052, 0.089807, 0.16532, 0.34564, 0.83292");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.22175, 0.26132, 0.307, 0.57364, 0.94851", \
                            "0.24854, 0.2884, 0.33491, 0.60026, 0.97514", \
                            "0.28577, 0.32562, 0.37218, 0.63782, 1.0127", \
                            "0.49891, 0.53895, 0.58549, 0.85119, 1.2261", \
                            "0.73133, 0.78052, 0.83366, 1.1079, 1.4828");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.040996, 0.067935, 0.10988, 0.37232, 0.83442", \
                            "0.041003, 0.06789, 0.1099, 0.37227, 0.83446", \
                            "0.040984, 0.067887, 0.1099, 0.37232, 0.83443", \
                            "0.043037, 0.068893, 0.1105, 0.37208, 0.83437", \
                            "0.057973, 0.085427, 0.12604, 0.37579, 0.83462");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.36296, 0.41536, 0.478, 0.94517, 1.7786", \
                            "0.38958, 0.44228, 0.50575, 0.97159, 1.805", \
                            "0.42669, 0.47942, 0.54296, 1.0091, 1.8425", \
                            "0.63422, 0.68653, 0.74987, 1.216, 2.0494", \
                            "0.86307, 0.91479, 0.97696, 1.4417, 2.2749");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.051185, 0.094458, 0.16445, 0.81017, 1.9978", \
                            "0.051189, 0.094489, 0.16455, 0.81008, 1.9979", \
                            "0.051178, 0.094488, 0.16449, 0.81019, 1.9978", \
                            "0.051323, 0.094527, 0.16467, 0.81014, 1.9979", \
                            "0.053083, 0.09562, 0.16532, 0.81021, 1.9979");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.016857, 0.016908, 0.017058, 0.017274, 0.01757, 0.017718, 0.017786", \
                            "0.016856, 0.016915, 0.01705, 0.017268, 0.017508, 0.017647, 0.017717", \
                            "0.016855, 0.016914, 0.017051, 0.017267, 0.017423, 0.017563, 0.017631", \
                            "0.016858, 0.016917, 0.017058, 0.017274, 0.017551, 0.017692, 0.017761", \
                            "0.016878, 0.016938, 0.017078, 0.017303, 0.017517, 0.017658, 0.017725", \
                            "0.016914, 0.016974, 0.017112, 0.017342, 0.017601, 0.017742, 0.01781", \
                            "0.016969, 0.017029, 0.017169, 0.017394, 0.017636, 0.017777, 0.017845");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.01411, 0.014167, 0.014336, 0.014555, 0.01486, 0.014978, 0.015037", \
                            "0.014115, 0.014181, 0.014333, 0.01455, 0.014799, 0.014922, 0.01498", \
                            "0.014123, 0.014189, 0.014346, 0.014572, 0.01469, 0.014812, 0.014872", \
                            "0.014104, 0.01417, 0.014327, 0.014548, 0.014824, 0.014951, 0.015011", \
                            "0.014063, 0.014129, 0.014287, 0.014518, 0.014719, 0.014842, 0.014901", \
                            "0.014005, 0.014071, 0.01423, 0.014455, 0.014672, 0.014793, 0.014853", \
                            "0.013933, 0.013998, 0.014157, 0.014384, 0.014613, 0.014736, 0.014797");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.0092247, 0.0093631, 0.009534, 0.0099259, 0.0099779", \
                            "0.009256, 0.0093946, 0.0095775, 0.0099419, 0.0099813", \
                            "0.0092591, 0.0093962, 0.0095774, 0.0099521, 0.0099987", \
                            "0.0091894, 0.0092869, 0.0094409, 0.0098229, 0.0098902", \
                            "0.0091514, 0.0091826, 0.0092924, 0.009653, 0.00975");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.014821, 0.015008, 0.015205, 0.01561, 0.015697", \
                            "0.014855, 0.015042, 0.015253, 0.015624, 0.015702", \
                            "0.01483, 0.015009, 0.01522, 0.015609, 0.015693", \
                            "0.014595, 0.014716, 0.014901, 0.015303, 0.01541", \
                            "0.014475, 0.014532, 0.014677, 0.015088, 0.015218");
                }
            }
        }
    }
}
