/* folsa_dfbbp_tg_1 at ss_100C_1v60, written by folsa char from build/extracted/folsa_dfbbp_tg_1.spice; do not edit */
library ("folsa_ss_100C_1v60") {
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
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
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
        cell_leakage_power : 0.034925;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.034388;
        }
        leakage_power () {
            when : "!CLK&!D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.034162;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.03477;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&!Q&Q_N";
            value : 0.034203;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&Q&!Q_N";
            value : 0.033549;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.035348;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.035344;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.035208;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&SET_B&!Q&Q_N";
            value : 0.036425;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&SET_B&Q&!Q_N";
            value : 0.035249;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.034388;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.034161;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.033331;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&SET_B&!Q&Q_N";
            value : 0.034203;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&SET_B&Q&!Q_N";
            value : 0.033373;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.036787;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.036561;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.035208;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&SET_B&!Q&Q_N";
            value : 0.036602;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&SET_B&Q&!Q_N";
            value : 0.03525;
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
            capacitance : 0.0015381;
            rise_capacitance : 0.001538;
            fall_capacitance : 0.0015383;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.01444, 0.014417, 0.014362, 0.014243, 0.014089, 0.013959, 0.013904");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.018551, 0.018473, 0.01837, 0.018258, 0.018161, 0.018061, 0.017995");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.39559, 0.38738, 0.76853");
                }
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.7272, 0.73157, 1.4094");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0014664;
            rise_capacitance : 0.0014662;
            fall_capacitance : 0.0014666;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.019543, 0.019513, 0.019465, 0.019404, 0.019323, 0.019222, 0.019136");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.023907, 0.023834, 0.023762, 0.023682, 0.023606, 0.023536, 0.02349");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.3709, 0.29361, 0.057223", \
                            "0.42996, 0.35285, 0.11647", \
                            "0.73648, 0.65992, 0.40317");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.50566, 0.4415, 0.12892", \
                            "0.57493, 0.5104, 0.19841", \
                            "1.1014, 1.0373, 0.72638");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.10898, -0.070339, 0.032701", \
                            "-0.16805, -0.12977, -0.025451", \
                            "-0.4434, -0.40129, -0.29383");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.11953, -0.066303, 0.17874", \
                            "-0.1888, -0.13466, 0.10364", \
                            "-0.68236, -0.63355, -0.4014");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024222;
            rise_capacitance : 0.0024224;
            fall_capacitance : 0.002422;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.00167, 0.0015954, 0.0015347, 0.0014276, 0.0014158");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.0081083, 0.0079424, 0.0078625, 0.0077784, 0.0077947");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.27422, -0.34714, -0.69002", \
                            "-0.25891, -0.32945, -0.66729", \
                            "0.10996, 0.022869, -0.37416");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.52383, 0.58143, 0.87584", \
                            "0.5231, 0.58052, 0.87433", \
                            "0.83828, 0.89474, 1.172");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.55414, 0.61758, 1.5381");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024663;
            rise_capacitance : 0.0024665;
            fall_capacitance : 0.0024661;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.0090769, 0.0090249, 0.0089713, 0.0087939, 0.008729");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.014882, 0.014749, 0.014669, 0.014504, 0.014458");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.012305, -0.0772, -0.40277", \
                            "0.037279, -0.028893, -0.35811", \
                            "0.29878, 0.23274, -0.10113");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.11836, 0.17961, 0.49393", \
                            "0.084818, 0.14552, 0.45177", \
                            "-0.13165, -0.070403, 0.23229");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.58508, 0.6693, 1.7513");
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
                    values ("0.58224, 0.60377, 0.6476, 0.73711, 0.9462, 1.41, 2.584", \
                            "0.59098, 0.61254, 0.6565, 0.74614, 0.95439, 1.4182, 2.5922", \
                            "0.60836, 0.62993, 0.67393, 0.76375, 0.97228, 1.4361, 2.6101", \
                            "0.64267, 0.66425, 0.70826, 0.79818, 1.0071, 1.4709, 2.645", \
                            "0.70415, 0.72572, 0.76975, 0.85969, 1.0687, 1.5325, 2.7065", \
                            "0.80299, 0.82456, 0.86859, 0.95857, 1.1677, 1.6315, 2.8055", \
                            "0.94542, 0.967, 1.011, 1.101, 1.31, 1.7739, 2.9479");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.059087, 0.077396, 0.12136, 0.229, 0.50387, 1.1364, 2.7804", \
                            "0.059085, 0.0774, 0.12139, 0.22902, 0.50384, 1.1364, 2.7804", \
                            "0.059086, 0.077404, 0.12138, 0.22905, 0.5038, 1.1363, 2.7805", \
                            "0.0591, 0.077398, 0.12139, 0.22905, 0.50392, 1.1364, 2.7804", \
                            "0.059093, 0.077418, 0.12139, 0.22904, 0.50389, 1.1364, 2.7805", \
                            "0.059087, 0.077422, 0.12136, 0.22905, 0.50388, 1.1364, 2.7805", \
                            "0.059102, 0.077429, 0.12139, 0.22907, 0.50384, 1.1364, 2.7805");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.72599, 0.74538, 0.78192, 0.84683, 0.97557, 1.2239, 1.8067", \
                            "0.73465, 0.75407, 0.79073, 0.85578, 0.98364, 1.232, 1.8148", \
                            "0.75182, 0.77124, 0.80793, 0.87315, 1.0012, 1.2496, 1.8323", \
                            "0.78604, 0.80546, 0.84218, 0.90755, 1.0363, 1.2846, 1.8674", \
                            "0.8488, 0.86823, 0.90495, 0.9703, 1.0988, 1.3472, 1.93", \
                            "0.94992, 0.96935, 1.0061, 1.0714, 1.2002, 1.4485, 2.0313", \
                            "1.095, 1.1145, 1.1512, 1.2165, 1.3452, 1.5936, 2.1763");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.054967, 0.067595, 0.09432, 0.15097, 0.2821, 0.56003, 1.3073", \
                            "0.054973, 0.067595, 0.094286, 0.1509, 0.28212, 0.56007, 1.3073", \
                            "0.054974, 0.067593, 0.094315, 0.15102, 0.28208, 0.5601, 1.3073", \
                            "0.054971, 0.067595, 0.094292, 0.15098, 0.28186, 0.55998, 1.3073", \
                            "0.054968, 0.067595, 0.094307, 0.15093, 0.28178, 0.56004, 1.3073", \
                            "0.054966, 0.067582, 0.094281, 0.151, 0.28212, 0.56009, 1.3073", \
                            "0.054946, 0.067577, 0.094288, 0.1509, 0.28198, 0.56009, 1.3073");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.82318, 0.88692, 0.96888, 1.6159, 2.7869", \
                            "0.85236, 0.91651, 0.99937, 1.6448, 2.8158", \
                            "0.8927, 0.95687, 1.0398, 1.6856, 2.8566", \
                            "1.1237, 1.1879, 1.2709, 1.917, 3.088", \
                            "1.4313, 1.4954, 1.5784, 2.2245, 3.3956");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.061548, 0.12117, 0.22299, 1.1284, 2.7801", \
                            "0.061545, 0.12119, 0.22301, 1.1285, 2.7801", \
                            "0.061543, 0.1212, 0.22296, 1.1284, 2.7801", \
                            "0.061556, 0.12117, 0.22299, 1.1284, 2.7801", \
                            "0.061614, 0.12126, 0.22297, 1.1285, 2.7801");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.28242, 0.33685, 0.39953, 0.77847, 1.361", \
                            "0.3112, 0.36603, 0.42965, 0.80709, 1.3896", \
                            "0.35135, 0.4062, 0.46988, 0.84773, 1.4302", \
                            "0.58344, 0.638, 0.70168, 1.0798, 1.6624", \
                            "0.86926, 0.93092, 0.99855, 1.3788, 1.9613");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.053509, 0.09186, 0.14761, 0.56255, 1.3058", \
                            "0.05353, 0.091854, 0.1476, 0.56268, 1.3058", \
                            "0.053539, 0.091863, 0.14763, 0.56259, 1.3058", \
                            "0.053682, 0.092179, 0.14787, 0.56238, 1.3058", \
                            "0.0663, 0.10332, 0.15601, 0.56254, 1.3056");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.011261, 0.01131, 0.011434, 0.011612, 0.011785, 0.011878, 0.011922", \
                            "0.011262, 0.011314, 0.011433, 0.011601, 0.011784, 0.011879, 0.011924", \
                            "0.011267, 0.01132, 0.011438, 0.011615, 0.011768, 0.011863, 0.011908", \
                            "0.01127, 0.011322, 0.011442, 0.011622, 0.011783, 0.011877, 0.011921", \
                            "0.011253, 0.011306, 0.011425, 0.011606, 0.011779, 0.011875, 0.011918", \
                            "0.011219, 0.011272, 0.011391, 0.011572, 0.011742, 0.011839, 0.011884", \
                            "0.011166, 0.011219, 0.011339, 0.011518, 0.011684, 0.01178, 0.011825");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.013299, 0.013346, 0.013459, 0.013635, 0.013813, 0.013919, 0.013968", \
                            "0.013299, 0.013348, 0.013456, 0.013614, 0.013813, 0.013921, 0.01397", \
                            "0.013296, 0.013346, 0.013452, 0.013623, 0.013777, 0.013885, 0.013934", \
                            "0.013291, 0.013341, 0.013448, 0.013622, 0.013785, 0.013894, 0.013943", \
                            "0.013295, 0.013346, 0.013453, 0.013629, 0.013803, 0.013911, 0.013961", \
                            "0.013316, 0.013367, 0.013474, 0.013648, 0.013825, 0.013932, 0.013981", \
                            "0.013347, 0.013398, 0.013506, 0.013681, 0.013855, 0.013962, 0.014011");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.0071478, 0.0072793, 0.0074183, 0.0077339, 0.0077674", \
                            "0.0071592, 0.0072913, 0.0074352, 0.007739, 0.007766", \
                            "0.0071673, 0.0072993, 0.0074432, 0.0077469, 0.0077739", \
                            "0.0071695, 0.007292, 0.0074251, 0.0077341, 0.0077707", \
                            "0.0071386, 0.0072373, 0.0073557, 0.0076715, 0.0077249");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.011645, 0.011799, 0.01196, 0.012263, 0.012324", \
                            "0.011677, 0.011831, 0.012, 0.012285, 0.01234", \
                            "0.011685, 0.011838, 0.012006, 0.012295, 0.012351", \
                            "0.011589, 0.011721, 0.011878, 0.012187, 0.012254", \
                            "0.011466, 0.011571, 0.011712, 0.012031, 0.012114");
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
                    values ("0.99695, 1.0173, 1.0585, 1.1417, 1.3396, 1.7964, 2.9697", \
                            "1.0056, 1.026, 1.0673, 1.1506, 1.3477, 1.8045, 2.9778", \
                            "1.0228, 1.0432, 1.0845, 1.168, 1.3652, 1.8221, 2.9954", \
                            "1.057, 1.0774, 1.1188, 1.2024, 1.4003, 1.8571, 3.0304", \
                            "1.1198, 1.1402, 1.1816, 1.2652, 1.4629, 1.9197, 3.093", \
                            "1.2209, 1.2413, 1.2827, 1.3663, 1.5642, 2.0211, 3.1944", \
                            "1.366, 1.3864, 1.4278, 1.5114, 1.7093, 2.1661, 3.3394");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.059685, 0.077661, 0.12009, 0.22247, 0.48943, 1.1285, 2.78", \
                            "0.059689, 0.077662, 0.12012, 0.22251, 0.48945, 1.1286, 2.7801", \
                            "0.059687, 0.077657, 0.1201, 0.22245, 0.48946, 1.1286, 2.7802", \
                            "0.059679, 0.077645, 0.12012, 0.22248, 0.48938, 1.1286, 2.7801", \
                            "0.059679, 0.077666, 0.12011, 0.2225, 0.48942, 1.1286, 2.7802", \
                            "0.059686, 0.077654, 0.12012, 0.22243, 0.48946, 1.1286, 2.7801", \
                            "0.059684, 0.07766, 0.12011, 0.2225, 0.48946, 1.1286, 2.7801");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.87961, 0.898, 0.93198, 0.99065, 1.1072, 1.3414, 1.9231", \
                            "0.88835, 0.90677, 0.94088, 0.9997, 1.1154, 1.3496, 1.9313", \
                            "0.90573, 0.92416, 0.95831, 1.0173, 1.1332, 1.3675, 1.9492", \
                            "0.94005, 0.95848, 0.99265, 1.0517, 1.1681, 1.4023, 1.984", \
                            "1.0015, 1.0199, 1.0541, 1.1132, 1.2296, 1.4638, 2.0455", \
                            "1.1003, 1.1188, 1.1529, 1.2121, 1.3286, 1.5628, 2.1446", \
                            "1.2428, 1.2612, 1.2954, 1.3545, 1.471, 1.7052, 2.2869");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.055221, 0.067099, 0.091648, 0.14145, 0.25863, 0.54202, 1.3062", \
                            "0.055213, 0.067099, 0.091687, 0.1415, 0.25861, 0.54204, 1.3062", \
                            "0.055214, 0.067099, 0.091677, 0.14134, 0.25845, 0.54215, 1.3063", \
                            "0.055211, 0.067098, 0.091674, 0.14139, 0.25847, 0.54212, 1.3063", \
                            "0.055217, 0.067099, 0.091674, 0.14149, 0.25822, 0.54215, 1.3063", \
                            "0.055216, 0.067086, 0.091648, 0.14139, 0.25863, 0.54202, 1.3062", \
                            "0.05521, 0.067092, 0.091682, 0.14138, 0.25861, 0.54208, 1.3063");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.36919, 0.42839, 0.49884, 0.9301, 1.5164", \
                            "0.3983, 0.4579, 0.52927, 0.95899, 1.5453", \
                            "0.43863, 0.49824, 0.5697, 0.9998, 1.5861", \
                            "0.67034, 0.72975, 0.80109, 1.2314, 1.8178", \
                            "0.97775, 1.0384, 1.1099, 1.5402, 2.1267");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.060819, 0.10288, 0.16972, 0.60168, 1.3121", \
                            "0.060824, 0.10285, 0.16972, 0.60165, 1.3122", \
                            "0.060825, 0.1029, 0.16976, 0.60163, 1.3122", \
                            "0.060717, 0.10293, 0.16982, 0.60162, 1.3122", \
                            "0.065078, 0.10532, 0.17099, 0.6013, 1.312");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.61449, 0.70163, 0.79816, 1.4595, 2.6327", \
                            "0.64363, 0.73117, 0.82863, 1.4884, 2.6616", \
                            "0.68391, 0.77147, 0.86904, 1.5292, 2.7023", \
                            "0.91409, 1.0017, 1.0993, 1.7597, 2.9329", \
                            "1.211, 1.2977, 1.3949, 2.0549, 3.2282");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.082469, 0.15124, 0.2447, 1.1299, 2.7801", \
                            "0.082466, 0.15126, 0.24475, 1.1299, 2.7802", \
                            "0.082465, 0.15126, 0.24482, 1.1299, 2.7802", \
                            "0.082493, 0.15126, 0.24483, 1.1299, 2.7802", \
                            "0.08271, 0.15134, 0.24491, 1.1299, 2.7802");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.013299, 0.013346, 0.013459, 0.013635, 0.013813, 0.013919, 0.013968", \
                            "0.013299, 0.013348, 0.013456, 0.013614, 0.013813, 0.013921, 0.01397", \
                            "0.013296, 0.013346, 0.013452, 0.013623, 0.013777, 0.013885, 0.013934", \
                            "0.013291, 0.013341, 0.013448, 0.013622, 0.013785, 0.013894, 0.013943", \
                            "0.013295, 0.013346, 0.013453, 0.013629, 0.013803, 0.013911, 0.013961", \
                            "0.013316, 0.013367, 0.013474, 0.013648, 0.013825, 0.013932, 0.013981", \
                            "0.013347, 0.013398, 0.013506, 0.013681, 0.013855, 0.013962, 0.014011");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.011261, 0.01131, 0.011434, 0.011612, 0.011785, 0.011878, 0.011922", \
                            "0.011262, 0.011314, 0.011433, 0.011601, 0.011784, 0.011879, 0.011924", \
                            "0.011267, 0.01132, 0.011438, 0.011615, 0.011768, 0.011863, 0.011908", \
                            "0.01127, 0.011322, 0.011442, 0.011622, 0.011783, 0.011877, 0.011921", \
                            "0.011253, 0.011306, 0.011425, 0.011606, 0.011779, 0.011875, 0.011918", \
                            "0.011219, 0.011272, 0.011391, 0.011572, 0.011742, 0.011839, 0.011884", \
                            "0.011166, 0.011219, 0.011339, 0.011518, 0.011684, 0.01178, 0.011825");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.0071478, 0.0072793, 0.0074183, 0.0077339, 0.0077674", \
                            "0.0071592, 0.0072913, 0.0074352, 0.007739, 0.007766", \
                            "0.0071673, 0.0072993, 0.0074432, 0.0077469, 0.0077739", \
                            "0.0071695, 0.007292, 0.0074251, 0.0077341, 0.0077707", \
                            "0.0071386, 0.0072373, 0.0073557, 0.0076715, 0.0077249");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.011645, 0.011799, 0.01196, 0.012263, 0.012324", \
                            "0.011677, 0.011831, 0.012, 0.012285, 0.01234", \
                            "0.011685, 0.011838, 0.012006, 0.012295, 0.012351", \
                            "0.011589, 0.011721, 0.011878, 0.012187, 0.012254", \
                            "0.011466, 0.011571, 0.011712, 0.012031, 0.012114");
                }
            }
        }
    }
}
