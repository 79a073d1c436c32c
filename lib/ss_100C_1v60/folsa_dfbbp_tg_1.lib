/* folsa_dfbbp_tg_1 at ss_100C_1v60, written by folsa char from build/extracted/folsa_dfbbp_tg_1.spice; do not edit */
library ("folsa_ss_100C_1v60") {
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
        area : 33.939;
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
            value : 0.03355;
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
            value : 0.036788;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.036561;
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
            capacitance : 0.0015472;
            rise_capacitance : 0.0015471;
            fall_capacitance : 0.0015474;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.39655, 0.41351, 0.77445");
                }
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.62762, 0.64293, 1.4341");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0014756;
            rise_capacitance : 0.0014754;
            fall_capacitance : 0.0014758;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.16523, 0.11784, -0.034555", \
                            "0.2243, 0.17617, 0.024961", \
                            "0.52216, 0.46857, 0.30204");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.33926, 0.27072, -0.028878", \
                            "0.40853, 0.34017, 0.041575", \
                            "0.93325, 0.86817, 0.56138");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.12832, -0.0853, 0.05151", \
                            "-0.18738, -0.14473, -0.0069135", \
                            "-0.47659, -0.42682, -0.27917");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.23789, -0.17519, 0.10796", \
                            "-0.30716, -0.24482, 0.035592", \
                            "-0.83535, -0.77314, -0.48029");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0023578;
            rise_capacitance : 0.002358;
            fall_capacitance : 0.0023576;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.41836, -0.47815, -0.7994", \
                            "-0.42346, -0.48362, -0.80327", \
                            "-0.71094, -0.76836, -1.0604");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.41953, 0.47932, 0.80057", \
                            "0.42536, 0.48443, 0.80503", \
                            "0.71197, 0.7694, 1.0614");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.47776, 0.55105, 1.4198");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002353;
            rise_capacitance : 0.0023532;
            fall_capacitance : 0.0023528;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.12832, -0.18884, -0.51268", \
                            "-0.10134, -0.16095, -0.4739", \
                            "0.12119, 0.060898, -0.24918");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.13066, 0.19118, 0.51416", \
                            "0.10441, 0.16348, 0.47547", \
                            "-0.11985, -0.059556, 0.25052");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.58121, 0.65613, 1.6028");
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
                    values ("0.75054, 0.77123, 0.8135, 0.89989, 1.1029, 1.5628, 2.7367", \
                            "0.75935, 0.78007, 0.82247, 0.90898, 1.1111, 1.571, 2.7448", \
                            "0.77668, 0.79742, 0.83985, 0.92654, 1.1288, 1.5887, 2.7626", \
                            "0.81032, 0.83106, 0.87351, 0.96026, 1.1629, 1.6228, 2.7966", \
                            "0.87012, 0.89085, 0.93331, 1.0201, 1.2229, 1.6828, 2.8567", \
                            "0.97139, 0.99212, 1.0346, 1.1214, 1.3243, 1.7842, 2.9581", \
                            "1.1231, 1.1438, 1.1862, 1.2731, 1.476, 1.9359, 3.1098");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.05968, 0.077208, 0.11955, 0.22402, 0.49584, 1.1332, 2.7821", \
                            "0.059682, 0.077201, 0.11956, 0.22394, 0.49584, 1.1332, 2.7821", \
                            "0.059683, 0.077202, 0.11953, 0.22402, 0.49578, 1.1332, 2.7821", \
                            "0.059678, 0.077226, 0.11955, 0.22396, 0.49577, 1.1331, 2.7821", \
                            "0.059656, 0.077188, 0.11953, 0.22398, 0.49572, 1.1332, 2.7821", \
                            "0.059613, 0.077166, 0.11951, 0.22396, 0.49583, 1.1332, 2.7821", \
                            "0.059597, 0.07715, 0.1195, 0.22393, 0.49571, 1.1331, 2.7821");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.81601, 0.83396, 0.86785, 0.92793, 1.047, 1.2853, 1.8669", \
                            "0.82469, 0.84266, 0.87668, 0.93691, 1.0551, 1.2934, 1.875", \
                            "0.84195, 0.85994, 0.89397, 0.95437, 1.0728, 1.3111, 1.8927", \
                            "0.87642, 0.89441, 0.92847, 0.98897, 1.108, 1.3463, 1.9279", \
                            "0.94083, 0.95883, 0.99288, 1.0534, 1.1723, 1.4106, 1.9922", \
                            "1.049, 1.067, 1.1011, 1.1616, 1.2806, 1.519, 2.1006", \
                            "1.2061, 1.2241, 1.2582, 1.3187, 1.4377, 1.6761, 2.2577");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.053284, 0.064736, 0.089149, 0.14106, 0.26506, 0.54777, 1.3065", \
                            "0.053282, 0.064737, 0.089115, 0.14115, 0.26503, 0.54778, 1.3065", \
                            "0.053284, 0.064736, 0.089135, 0.14102, 0.26486, 0.54781, 1.3066", \
                            "0.053286, 0.064735, 0.089125, 0.1411, 0.26499, 0.5477, 1.3065", \
                            "0.053285, 0.064736, 0.089128, 0.14105, 0.26496, 0.54772, 1.3065", \
                            "0.053277, 0.064732, 0.089098, 0.14101, 0.26488, 0.54776, 1.3066", \
                            "0.053267, 0.064739, 0.089139, 0.14114, 0.26483, 0.5478, 1.3066");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.86692, 0.92938, 1.01, 1.6541, 2.8245", \
                            "0.89631, 0.95918, 1.0407, 1.6832, 2.8537", \
                            "0.93688, 0.99977, 1.0814, 1.7243, 2.8947", \
                            "1.1685, 1.2314, 1.3131, 1.9562, 3.1267", \
                            "1.4769, 1.5397, 1.6215, 2.2646, 3.4351");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.062181, 0.12087, 0.22265, 1.1301, 2.7818", \
                            "0.062194, 0.12088, 0.22267, 1.1301, 2.7818", \
                            "0.062185, 0.12085, 0.22259, 1.1301, 2.7818", \
                            "0.062195, 0.12085, 0.2226, 1.1301, 2.7818", \
                            "0.062254, 0.12091, 0.22262, 1.1301, 2.7818");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.2749, 0.32574, 0.38441, 0.74548, 1.328", \
                            "0.3039, 0.35515, 0.41473, 0.77432, 1.3568", \
                            "0.34418, 0.39544, 0.45512, 0.81509, 1.3976", \
                            "0.57608, 0.62714, 0.68685, 1.0474, 1.63", \
                            "0.85869, 0.91666, 0.98034, 1.3437, 1.9262");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.051885, 0.087537, 0.13936, 0.55234, 1.3064", \
                            "0.051902, 0.087574, 0.13934, 0.55235, 1.3064", \
                            "0.051911, 0.087563, 0.13947, 0.55241, 1.3064", \
                            "0.052207, 0.087914, 0.13977, 0.55236, 1.3064", \
                            "0.06493, 0.09921, 0.14824, 0.55295, 1.3063");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.042789, 0.042896, 0.04316, 0.043509, 0.043851, 0.044049, 0.044145", \
                            "0.042771, 0.042886, 0.043139, 0.043461, 0.043812, 0.044016, 0.04411", \
                            "0.042729, 0.042844, 0.043097, 0.043435, 0.043726, 0.043931, 0.044026", \
                            "0.042615, 0.042731, 0.042984, 0.043328, 0.043647, 0.043849, 0.043948", \
                            "0.042388, 0.042503, 0.042757, 0.043107, 0.043424, 0.043627, 0.043724", \
                            "0.042151, 0.042267, 0.042521, 0.042869, 0.043196, 0.043401, 0.0435", \
                            "0.041953, 0.042068, 0.042324, 0.042675, 0.04301, 0.043214, 0.043313");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.040434, 0.040531, 0.040772, 0.041123, 0.041466, 0.041673, 0.041774", \
                            "0.040416, 0.040518, 0.04075, 0.041069, 0.041438, 0.041651, 0.041753", \
                            "0.040371, 0.040476, 0.040705, 0.041049, 0.041341, 0.041553, 0.041655", \
                            "0.040284, 0.040389, 0.040619, 0.040968, 0.041285, 0.041496, 0.041598", \
                            "0.040201, 0.040306, 0.040536, 0.040885, 0.04122, 0.04143, 0.041534", \
                            "0.040206, 0.040311, 0.040541, 0.040889, 0.041227, 0.041441, 0.041545", \
                            "0.040312, 0.040417, 0.040649, 0.040997, 0.041333, 0.041545, 0.041649");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.029216, 0.02947, 0.029739, 0.030382, 0.030454", \
                            "0.029119, 0.029374, 0.029655, 0.030265, 0.030327", \
                            "0.029067, 0.029322, 0.029605, 0.030217, 0.030274", \
                            "0.028939, 0.02918, 0.02944, 0.030065, 0.030142", \
                            "0.028857, 0.029054, 0.029284, 0.029923, 0.030034");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.029482, 0.029804, 0.030141, 0.030739, 0.030859", \
                            "0.029405, 0.029728, 0.030078, 0.030641, 0.030751", \
                            "0.029367, 0.029686, 0.030039, 0.030606, 0.030718", \
                            "0.029181, 0.029456, 0.029787, 0.030408, 0.030545", \
                            "0.029022, 0.029245, 0.029545, 0.030187, 0.030358");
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
                    values ("1.0506, 1.0697, 1.1093, 1.1912, 1.3887, 1.8456, 3.019", \
                            "1.0593, 1.0784, 1.1181, 1.2002, 1.3968, 1.8537, 3.0271", \
                            "1.0765, 1.0957, 1.1354, 1.2177, 1.4145, 1.8714, 3.0448", \
                            "1.111, 1.1302, 1.1699, 1.2523, 1.4497, 1.9066, 3.08", \
                            "1.1754, 1.1946, 1.2343, 1.3167, 1.514, 1.9709, 3.1443", \
                            "1.2836, 1.3028, 1.3425, 1.4249, 1.6224, 2.0792, 3.2527", \
                            "1.4407, 1.4599, 1.4997, 1.582, 1.7795, 2.2363, 3.4098");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.05843, 0.076186, 0.11852, 0.22129, 0.48976, 1.13, 2.7817", \
                            "0.058444, 0.076185, 0.11853, 0.22136, 0.48974, 1.13, 2.7818", \
                            "0.058443, 0.076186, 0.11853, 0.22133, 0.48964, 1.13, 2.7817", \
                            "0.05844, 0.076188, 0.11852, 0.22135, 0.48978, 1.13, 2.7817", \
                            "0.058436, 0.076177, 0.11853, 0.22133, 0.48978, 1.13, 2.7817", \
                            "0.058443, 0.076184, 0.11853, 0.22133, 0.48977, 1.13, 2.7818", \
                            "0.058443, 0.07619, 0.11852, 0.22135, 0.48972, 1.1299, 2.7818");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("1.0048, 1.0218, 1.0535, 1.1101, 1.2242, 1.4568, 2.0384", \
                            "1.0136, 1.0306, 1.0625, 1.1192, 1.2323, 1.465, 2.0466", \
                            "1.0309, 1.0479, 1.0798, 1.1367, 1.2501, 1.4828, 2.0643", \
                            "1.0646, 1.0816, 1.1135, 1.1704, 1.2841, 1.5168, 2.0983", \
                            "1.1243, 1.1413, 1.1732, 1.2302, 1.3441, 1.5768, 2.1584", \
                            "1.2254, 1.2425, 1.2744, 1.3314, 1.4455, 1.6781, 2.2597", \
                            "1.377, 1.394, 1.426, 1.483, 1.597, 1.8297, 2.4113");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.053318, 0.064654, 0.08852, 0.13751, 0.25526, 0.5408, 1.3068", \
                            "0.053313, 0.064654, 0.088468, 0.13743, 0.25529, 0.54077, 1.3069", \
                            "0.053313, 0.064654, 0.088496, 0.1375, 0.25524, 0.54076, 1.3068", \
                            "0.053318, 0.064641, 0.088465, 0.13751, 0.255, 0.54088, 1.3069", \
                            "0.053309, 0.064649, 0.088512, 0.13748, 0.25513, 0.54083, 1.3069", \
                            "0.053312, 0.064638, 0.088524, 0.13751, 0.25525, 0.5408, 1.3069", \
                            "0.053312, 0.064643, 0.088458, 0.13751, 0.25506, 0.54087, 1.3069");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.38726, 0.44524, 0.5148, 0.94605, 1.5361", \
                            "0.41663, 0.475, 0.54547, 0.97519, 1.5652", \
                            "0.45718, 0.51557, 0.58613, 1.0162, 1.6063", \
                            "0.68888, 0.74715, 0.81762, 1.2481, 1.8382", \
                            "0.99833, 1.0568, 1.1272, 1.5575, 2.1478");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.06232, 0.10357, 0.16919, 0.6073, 1.3175", \
                            "0.062323, 0.10358, 0.1692, 0.60726, 1.3174", \
                            "0.062315, 0.10356, 0.16918, 0.60725, 1.3174", \
                            "0.062253, 0.10358, 0.16928, 0.60737, 1.3175", \
                            "0.064752, 0.10465, 0.16973, 0.60714, 1.3173");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.57667, 0.67019, 0.77669, 1.4454, 2.6187", \
                            "0.60617, 0.7001, 0.80753, 1.4747, 2.648", \
                            "0.64681, 0.74076, 0.8483, 1.5159, 2.6891", \
                            "0.87804, 0.97203, 1.0796, 1.7475, 2.9208", \
                            "1.1734, 1.2663, 1.3732, 2.0405, 3.2139");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.083726, 0.16824, 0.26375, 1.1334, 2.7818", \
                            "0.083718, 0.16823, 0.26375, 1.1334, 2.7819", \
                            "0.083714, 0.16825, 0.26368, 1.1335, 2.7819", \
                            "0.083729, 0.16825, 0.26367, 1.1335, 2.7819", \
                            "0.083965, 0.1682, 0.26356, 1.1334, 2.7819");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.040434, 0.040531, 0.040772, 0.041123, 0.041466, 0.041673, 0.041774", \
                            "0.040416, 0.040518, 0.04075, 0.041069, 0.041438, 0.041651, 0.041753", \
                            "0.040371, 0.040476, 0.040705, 0.041049, 0.041341, 0.041553, 0.041655", \
                            "0.040284, 0.040389, 0.040619, 0.040968, 0.041285, 0.041496, 0.041598", \
                            "0.040201, 0.040306, 0.040536, 0.040885, 0.04122, 0.04143, 0.041534", \
                            "0.040206, 0.040311, 0.040541, 0.040889, 0.041227, 0.041441, 0.041545", \
                            "0.040312, 0.040417, 0.040649, 0.040997, 0.041333, 0.041545, 0.041649");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.042789, 0.042896, 0.04316, 0.043509, 0.043851, 0.044049, 0.044145", \
                            "0.042771, 0.042886, 0.043139, 0.043461, 0.043812, 0.044016, 0.04411", \
                            "0.042729, 0.042844, 0.043097, 0.043435, 0.043726, 0.043931, 0.044026", \
                            "0.042615, 0.042731, 0.042984, 0.043328, 0.043647, 0.043849, 0.043948", \
                            "0.042388, 0.042503, 0.042757, 0.043107, 0.043424, 0.043627, 0.043724", \
                            "0.042151, 0.042267, 0.042521, 0.042869, 0.043196, 0.043401, 0.0435", \
                            "0.041953, 0.042068, 0.042324, 0.042675, 0.04301, 0.043214, 0.043313");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.029216, 0.02947, 0.029739, 0.030382, 0.030454", \
                            "0.029119, 0.029374, 0.029655, 0.030265, 0.030327", \
                            "0.029067, 0.029322, 0.029605, 0.030217, 0.030274", \
                            "0.028939, 0.02918, 0.02944, 0.030065, 0.030142", \
                            "0.028857, 0.029054, 0.029284, 0.029923, 0.030034");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.029482, 0.029804, 0.030141, 0.030739, 0.030859", \
                            "0.029405, 0.029728, 0.030078, 0.030641, 0.030751", \
                            "0.029367, 0.029686, 0.030039, 0.030606, 0.030718", \
                            "0.029181, 0.029456, 0.029787, 0.030408, 0.030545", \
                            "0.029022, 0.029245, 0.029545, 0.030187, 0.030358");
                }
            }
        }
    }
}
