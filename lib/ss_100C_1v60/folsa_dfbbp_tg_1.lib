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
        area : 35.034;
        cell_leakage_power : 0.034925;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.034388;
        }
        leakage_power () {
            when : "!CLK&!D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.034161;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.03477;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&!Q&Q_N";
            value : 0.034202;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&Q&!Q_N";
            value : 0.033549;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.035347;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.035343;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.035209;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&SET_B&!Q&Q_N";
            value : 0.036425;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&SET_B&Q&!Q_N";
            value : 0.03525;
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
            value : 0.03656;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!SET_B&Q&!Q_N";
            value : 0.035209;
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
            capacitance : 0.0015435;
            rise_capacitance : 0.0015434;
            fall_capacitance : 0.0015437;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.014258, 0.014235, 0.01418, 0.014059, 0.013906, 0.013776, 0.013724");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.018308, 0.01823, 0.018125, 0.018013, 0.017915, 0.017814, 0.017748");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.34048, 0.34048, 0.68348");
                }
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.63342, 0.64162, 1.3911");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0014742;
            rise_capacitance : 0.001474;
            fall_capacitance : 0.0014743;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.019326, 0.019295, 0.019246, 0.019185, 0.019102, 0.019001, 0.018914");
                }
                fall_power ("energy_input_7") {
                    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
                    values ("0.023747, 0.023674, 0.023602, 0.023521, 0.023445, 0.023374, 0.023329");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.16875, 0.12792, 0.012755", \
                            "0.22781, 0.1857, 0.071817", \
                            "0.52654, 0.47773, 0.35141");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.41367, 0.34805, 0.049317", \
                            "0.48294, 0.41732, 0.11872", \
                            "1.0094, 0.94528, 0.64504");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.13711, -0.098465, 0.0071726", \
                            "-0.19617, -0.15789, -0.051661", \
                            "-0.48624, -0.44126, -0.3256");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.33574, -0.26793, 0.010017", \
                            "-0.40501, -0.33775, -0.061165", \
                            "-0.93233, -0.86726, -0.58343");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024231;
            rise_capacitance : 0.0024233;
            fall_capacitance : 0.0024229;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.0015963, 0.001521, 0.0014599, 0.0013529, 0.0013415");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.0080922, 0.0079254, 0.0078454, 0.0077617, 0.0077783");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.4793, -0.5369, -0.82957", \
                            "-0.49169, -0.54966, -0.84156", \
                            "-0.82419, -0.88066, -1.1563");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.48106, 0.53866, 0.83133", \
                            "0.49345, 0.55087, 0.84372", \
                            "0.82509, 0.88155, 1.1572");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.50097, 0.57206, 1.4449");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024664;
            rise_capacitance : 0.0024666;
            fall_capacitance : 0.0024661;
            max_transition : 1.2;
            internal_power () {
                rise_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.0090828, 0.0090302, 0.0089765, 0.0087983, 0.0087335");
                }
                fall_power ("energy_async_5") {
                    index_1 ("0.01, 0.07, 0.15, 0.6, 1.2");
                    values ("0.014741, 0.014607, 0.014527, 0.014361, 0.014316");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.11777, -0.17903, -0.49247", \
                            "-0.085691, -0.14639, -0.45073", \
                            "0.12732, 0.066068, -0.23417");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.1207, 0.18195, 0.49367", \
                            "0.089349, 0.14951, 0.45288", \
                            "-0.12539, -0.06414, 0.23609");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.54641, 0.62297, 1.5696");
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
                    values ("0.58156, 0.60282, 0.64634, 0.73552, 0.94422, 1.408, 2.5821", \
                            "0.5903, 0.61159, 0.65524, 0.74455, 0.9524, 1.4162, 2.5903", \
                            "0.60767, 0.62898, 0.67266, 0.76215, 0.97026, 1.4341, 2.6082", \
                            "0.64196, 0.66326, 0.70697, 0.79655, 1.0051, 1.4689, 2.643", \
                            "0.70327, 0.72459, 0.7683, 0.85791, 1.0665, 1.5303, 2.7044", \
                            "0.80169, 0.823, 0.86671, 0.95635, 1.1651, 1.6289, 2.803", \
                            "0.94345, 0.96476, 1.0085, 1.0981, 1.3068, 1.7706, 2.9447");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.059771, 0.077984, 0.12182, 0.2294, 0.50455, 1.1375, 2.7818", \
                            "0.059771, 0.077981, 0.12186, 0.22936, 0.50453, 1.1375, 2.7817", \
                            "0.059772, 0.077981, 0.12182, 0.22941, 0.50443, 1.1375, 2.7818", \
                            "0.059782, 0.077999, 0.12188, 0.22941, 0.50457, 1.1375, 2.7817", \
                            "0.059782, 0.077992, 0.12188, 0.22939, 0.50453, 1.1375, 2.7817", \
                            "0.059779, 0.077985, 0.12187, 0.22941, 0.50456, 1.1375, 2.7818", \
                            "0.059778, 0.078002, 0.12185, 0.22942, 0.50455, 1.1375, 2.7818");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.72233, 0.74139, 0.77751, 0.84191, 0.9699, 1.2178, 1.8005", \
                            "0.73099, 0.75008, 0.78631, 0.85084, 0.97798, 1.2259, 1.8086", \
                            "0.74816, 0.76725, 0.80352, 0.86821, 0.99552, 1.2434, 1.8261", \
                            "0.78239, 0.80148, 0.83777, 0.9026, 1.0306, 1.2785, 1.8612", \
                            "0.84508, 0.86418, 0.90047, 0.96528, 1.0931, 1.341, 1.9237", \
                            "0.94585, 0.96496, 1.0012, 1.0661, 1.1941, 1.442, 2.0247", \
                            "1.0903, 1.1094, 1.1457, 1.2106, 1.3385, 1.5864, 2.1691");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.05541, 0.06786, 0.094346, 0.1507, 0.2814, 0.56, 1.3079", \
                            "0.055418, 0.06786, 0.094329, 0.15075, 0.28148, 0.55995, 1.3079", \
                            "0.055419, 0.067863, 0.094335, 0.15064, 0.28162, 0.56006, 1.3079", \
                            "0.055416, 0.067866, 0.094328, 0.15067, 0.28148, 0.56011, 1.3079", \
                            "0.055411, 0.06786, 0.094349, 0.15071, 0.28158, 0.56012, 1.3079", \
                            "0.055409, 0.067854, 0.094318, 0.1506, 0.28153, 0.55998, 1.3079", \
                            "0.0554, 0.067845, 0.094311, 0.1507, 0.28162, 0.56008, 1.3079");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.82568, 0.88866, 0.97008, 1.6163, 2.7871", \
                            "0.85486, 0.91825, 1.0006, 1.6453, 2.8161", \
                            "0.8952, 0.95861, 1.041, 1.6861, 2.8569", \
                            "1.1262, 1.1896, 1.2721, 1.9174, 3.0882", \
                            "1.4339, 1.4972, 1.5797, 2.225, 3.3959");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.062267, 0.12184, 0.22374, 1.1295, 2.7812", \
                            "0.062272, 0.12181, 0.22375, 1.1296, 2.7812", \
                            "0.062279, 0.12182, 0.22365, 1.1296, 2.7812", \
                            "0.062292, 0.12185, 0.22368, 1.1295, 2.7812", \
                            "0.062341, 0.12184, 0.22367, 1.1296, 2.7813");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.28224, 0.33599, 0.39823, 0.77605, 1.3585", \
                            "0.31102, 0.36518, 0.42834, 0.80467, 1.3871", \
                            "0.35117, 0.40533, 0.46859, 0.8453, 1.4277", \
                            "0.58324, 0.63712, 0.70037, 1.0774, 1.6599", \
                            "0.86879, 0.9297, 0.99687, 1.3761, 1.9585");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.053995, 0.091993, 0.14752, 0.56257, 1.3063", \
                            "0.054014, 0.091958, 0.14752, 0.56262, 1.3063", \
                            "0.054021, 0.092029, 0.14749, 0.56258, 1.3064", \
                            "0.054187, 0.092341, 0.14774, 0.5624, 1.3063", \
                            "0.066942, 0.10361, 0.15605, 0.56259, 1.3062");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.011415, 0.011466, 0.011598, 0.011789, 0.01197, 0.012066, 0.012112", \
                            "0.011416, 0.01147, 0.011598, 0.011778, 0.011969, 0.012068, 0.012113", \
                            "0.011421, 0.011476, 0.011603, 0.011792, 0.011952, 0.012052, 0.012097", \
                            "0.011423, 0.011479, 0.011606, 0.011799, 0.011967, 0.012065, 0.01211", \
                            "0.011406, 0.011461, 0.011589, 0.011782, 0.011963, 0.012062, 0.012107", \
                            "0.011371, 0.011427, 0.011554, 0.011748, 0.011925, 0.012025, 0.012071", \
                            "0.011319, 0.011374, 0.011501, 0.011693, 0.011867, 0.011967, 0.012013");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.013331, 0.013379, 0.013498, 0.013686, 0.013877, 0.013986, 0.014037", \
                            "0.013331, 0.013381, 0.013494, 0.013667, 0.013877, 0.01399, 0.014039", \
                            "0.013328, 0.01338, 0.013493, 0.013675, 0.01384, 0.013952, 0.014003", \
                            "0.013324, 0.013376, 0.013489, 0.013675, 0.013849, 0.013962, 0.014015", \
                            "0.013328, 0.013381, 0.013494, 0.013683, 0.013867, 0.01398, 0.014031", \
                            "0.013349, 0.013402, 0.013515, 0.013705, 0.013888, 0.014, 0.014051", \
                            "0.01338, 0.013432, 0.013546, 0.013734, 0.01392, 0.014032, 0.014082");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.0073138, 0.0074483, 0.0075931, 0.0079301, 0.0079636", \
                            "0.0073259, 0.0074612, 0.0076109, 0.0079349, 0.0079619", \
                            "0.007334, 0.0074693, 0.0076191, 0.007943, 0.00797", \
                            "0.0073368, 0.0074622, 0.0076008, 0.0079303, 0.0079669", \
                            "0.0073054, 0.0074067, 0.0075307, 0.0078675, 0.0079217");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.011692, 0.011851, 0.012025, 0.012346, 0.012408", \
                            "0.011725, 0.011884, 0.012065, 0.012369, 0.012427", \
                            "0.011734, 0.011892, 0.012072, 0.012379, 0.012436", \
                            "0.011637, 0.011774, 0.011943, 0.012271, 0.01234", \
                            "0.011514, 0.011624, 0.011778, 0.012115, 0.012201");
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
                    values ("0.99398, 1.014, 1.055, 1.1382, 1.3362, 1.7931, 2.9664", \
                            "1.0026, 1.0227, 1.0638, 1.1471, 1.3443, 1.8012, 2.9745", \
                            "1.0198, 1.0399, 1.081, 1.1645, 1.3618, 1.8187, 2.992", \
                            "1.054, 1.0741, 1.1153, 1.1989, 1.3969, 1.8538, 3.0271", \
                            "1.1167, 1.1368, 1.178, 1.2616, 1.4594, 1.9163, 3.0896", \
                            "1.2175, 1.2376, 1.2788, 1.3624, 1.5604, 2.0173, 3.1906", \
                            "1.362, 1.3821, 1.4233, 1.5069, 1.7048, 2.1618, 3.3351");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.061363, 0.079276, 0.12172, 0.22407, 0.49114, 1.1303, 2.7819", \
                            "0.06136, 0.079276, 0.12169, 0.2241, 0.49117, 1.1304, 2.7819", \
                            "0.061357, 0.079275, 0.12172, 0.22416, 0.49123, 1.1304, 2.782", \
                            "0.06136, 0.079268, 0.12167, 0.22416, 0.49118, 1.1304, 2.782", \
                            "0.061361, 0.079262, 0.1217, 0.22415, 0.49121, 1.1305, 2.782", \
                            "0.061359, 0.079261, 0.12169, 0.22413, 0.49119, 1.1304, 2.782", \
                            "0.061358, 0.079273, 0.12167, 0.22405, 0.49123, 1.1304, 2.782");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.87934, 0.89742, 0.93116, 0.98978, 1.1064, 1.3408, 1.9226", \
                            "0.88808, 0.90619, 0.94006, 0.99882, 1.1146, 1.3489, 1.9308", \
                            "0.90546, 0.92358, 0.95748, 1.0164, 1.1325, 1.3668, 1.9486", \
                            "0.93974, 0.95786, 0.99179, 1.0508, 1.1673, 1.4017, 1.9835", \
                            "1.001, 1.0192, 1.0531, 1.1122, 1.2287, 1.463, 2.0448", \
                            "1.0994, 1.1176, 1.1515, 1.2106, 1.3272, 1.5616, 2.1434", \
                            "1.2412, 1.2593, 1.2933, 1.3523, 1.4689, 1.7033, 2.2851");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.056741, 0.068455, 0.092805, 0.14253, 0.25982, 0.5433, 1.3075", \
                            "0.05675, 0.068453, 0.092877, 0.1426, 0.25982, 0.54332, 1.3075", \
                            "0.05675, 0.068452, 0.092846, 0.14244, 0.25968, 0.54341, 1.3075", \
                            "0.056748, 0.068459, 0.092877, 0.14254, 0.25964, 0.54338, 1.3075", \
                            "0.056751, 0.068454, 0.092878, 0.1426, 0.25938, 0.54342, 1.3075", \
                            "0.056744, 0.068449, 0.092869, 0.14256, 0.25982, 0.54328, 1.3075", \
                            "0.05675, 0.068461, 0.09286, 0.14258, 0.25982, 0.54332, 1.3075");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.37274, 0.43136, 0.50171, 0.93219, 1.5183", \
                            "0.40185, 0.46087, 0.53214, 0.9611, 1.5472", \
                            "0.44218, 0.50121, 0.57257, 1.0019, 1.588", \
                            "0.67388, 0.73271, 0.80394, 1.2335, 1.8197", \
                            "0.9815, 1.0414, 1.1128, 1.5424, 2.1286");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.062509, 0.10435, 0.17119, 0.60195, 1.3129", \
                            "0.062522, 0.10437, 0.17123, 0.60201, 1.313", \
                            "0.062521, 0.10438, 0.17127, 0.60189, 1.313", \
                            "0.062405, 0.1044, 0.17136, 0.6019, 1.3129", \
                            "0.066671, 0.10672, 0.17238, 0.60168, 1.3129");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.61591, 0.70186, 0.79811, 1.4595, 2.6327", \
                            "0.64504, 0.73141, 0.82859, 1.4884, 2.6616", \
                            "0.68533, 0.77172, 0.869, 1.5292, 2.7024", \
                            "0.91552, 1.0019, 1.0993, 1.7598, 2.933", \
                            "1.2122, 1.2977, 1.3946, 2.0547, 3.2279");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.084957, 0.15263, 0.24612, 1.1317, 2.782", \
                            "0.084947, 0.15263, 0.24616, 1.1317, 2.7821", \
                            "0.084948, 0.15265, 0.24621, 1.1318, 2.7821", \
                            "0.084981, 0.15264, 0.24623, 1.1317, 2.782", \
                            "0.085199, 0.15275, 0.2463, 1.1317, 2.7821");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.013331, 0.013379, 0.013498, 0.013686, 0.013877, 0.013986, 0.014037", \
                            "0.013331, 0.013381, 0.013494, 0.013667, 0.013877, 0.01399, 0.014039", \
                            "0.013328, 0.01338, 0.013493, 0.013675, 0.01384, 0.013952, 0.014003", \
                            "0.013324, 0.013376, 0.013489, 0.013675, 0.013849, 0.013962, 0.014015", \
                            "0.013328, 0.013381, 0.013494, 0.013683, 0.013867, 0.01398, 0.014031", \
                            "0.013349, 0.013402, 0.013515, 0.013705, 0.013888, 0.014, 0.014051", \
                            "0.01338, 0.013432, 0.013546, 0.013734, 0.01392, 0.014032, 0.014082");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.011415, 0.011466, 0.011598, 0.011789, 0.01197, 0.012066, 0.012112", \
                            "0.011416, 0.01147, 0.011598, 0.011778, 0.011969, 0.012068, 0.012113", \
                            "0.011421, 0.011476, 0.011603, 0.011792, 0.011952, 0.012052, 0.012097", \
                            "0.011423, 0.011479, 0.011606, 0.011799, 0.011967, 0.012065, 0.01211", \
                            "0.011406, 0.011461, 0.011589, 0.011782, 0.011963, 0.012062, 0.012107", \
                            "0.011371, 0.011427, 0.011554, 0.011748, 0.011925, 0.012025, 0.012071", \
                            "0.011319, 0.011374, 0.011501, 0.011693, 0.011867, 0.011967, 0.012013");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.0073138, 0.0074483, 0.0075931, 0.0079301, 0.0079636", \
                            "0.0073259, 0.0074612, 0.0076109, 0.0079349, 0.0079619", \
                            "0.007334, 0.0074693, 0.0076191, 0.007943, 0.00797", \
                            "0.0073368, 0.0074622, 0.0076008, 0.0079303, 0.0079669", \
                            "0.0073054, 0.0074067, 0.0075307, 0.0078675, 0.0079217");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.011692, 0.011851, 0.012025, 0.012346, 0.012408", \
                            "0.011725, 0.011884, 0.012065, 0.012369, 0.012427", \
                            "0.011734, 0.011892, 0.012072, 0.012379, 0.012436", \
                            "0.011637, 0.011774, 0.011943, 0.012271, 0.01234", \
                            "0.011514, 0.011624, 0.011778, 0.012115, 0.012201");
                }
            }
        }
    }
}
