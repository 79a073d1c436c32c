/* folsa_dfbbp_tg_1 at tt_025C_1v80, written by folsa char from build/extracted/folsa_dfbbp_tg_1.spice; do not edit */
library ("folsa_tt_025C_1v80") {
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
        cell_leakage_power : 0.028845;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!SET_B&!Q&!Q_N";
            value : 0.0096788;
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
            value : 0.031394;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&SET_B&Q&!Q_N";
            value : 0.027406;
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
            value : 0.0096792;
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
            value : 0.017783;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&SET_B&!Q&Q_N";
            value : 0.039398;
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
            capacitance : 0.0015934;
            rise_capacitance : 0.0015934;
            fall_capacitance : 0.0015935;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.22156, 0.23414, 0.3777");
                }
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.35401, 0.38792, 1.0455");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015218;
            rise_capacitance : 0.0015217;
            fall_capacitance : 0.0015219;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.088476, 0.052747, 0.01638", \
                            "0.13587, 0.10033, 0.062045", \
                            "0.28307, 0.23809, 0.18149");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.1793, 0.12899, -0.012153", \
                            "0.24346, 0.19206, 0.055202", \
                            "0.679, 0.62828, 0.48801");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.067383, -0.038216, -0.0087761", \
                            "-0.11478, -0.085249, -0.053667", \
                            "-0.25072, -0.21149, -0.16801");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.13359, -0.086928, 0.057674", \
                            "-0.19776, -0.15182, -0.011138", \
                            "-0.62984, -0.58198, -0.43843");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024418;
            rise_capacitance : 0.0024419;
            fall_capacitance : 0.0024417;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.23848, -0.28806, -0.45258", \
                            "-0.25379, -0.30301, -0.46475", \
                            "-0.47979, -0.52285, -0.65902");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.23906, 0.28865, 0.45316", \
                            "0.25438, 0.3036, 0.46629", \
                            "0.48037, 0.5244, 0.65975");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.27087, 0.35399, 1.0316");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002437;
            rise_capacitance : 0.0024372;
            fall_capacitance : 0.0024368;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.082617, -0.13366, -0.29471", \
                            "-0.0622, -0.11251, -0.26468", \
                            "0.041706, -0.0080599, -0.14833");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.083203, 0.13497, 0.29603", \
                            "0.062786, 0.1131, 0.26527", \
                            "-0.041119, 0.008646, 0.14974");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.15, 1.2");
                    values ("0.32791, 0.41705, 1.1562");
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
                    values ("0.42758, 0.44107, 0.46926, 0.52884, 0.67133, 0.9971, 1.8308", \
                            "0.43506, 0.44857, 0.47681, 0.53631, 0.6782, 1.004, 1.8376", \
                            "0.44949, 0.463, 0.49128, 0.55094, 0.69326, 1.019, 1.8527", \
                            "0.47615, 0.48967, 0.51795, 0.57771, 0.72024, 1.046, 1.8796", \
                            "0.51616, 0.52968, 0.55798, 0.61779, 0.76065, 1.0864, 1.9201", \
                            "0.56964, 0.58315, 0.61146, 0.67129, 0.81436, 1.1401, 1.9738", \
                            "0.6323, 0.64581, 0.67411, 0.73392, 0.87686, 1.2026, 2.0363");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.037598, 0.049889, 0.080217, 0.15626, 0.35243, 0.81217, 1.9992", \
                            "0.037602, 0.049874, 0.080227, 0.15621, 0.35244, 0.81217, 1.9992", \
                            "0.037582, 0.049873, 0.080222, 0.15625, 0.3525, 0.81217, 1.9992", \
                            "0.037582, 0.04986, 0.080215, 0.15626, 0.35251, 0.81218, 1.9992", \
                            "0.03756, 0.049839, 0.080185, 0.15622, 0.35245, 0.81214, 1.9992", \
                            "0.037528, 0.049841, 0.080177, 0.15629, 0.35247, 0.81216, 1.9992", \
                            "0.037528, 0.049842, 0.080208, 0.15632, 0.35254, 0.81218, 1.9992");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.46116, 0.47283, 0.49489, 0.53392, 0.61095, 0.76317, 1.1367", \
                            "0.46861, 0.48029, 0.50238, 0.54138, 0.61799, 0.77022, 1.1437", \
                            "0.4835, 0.49519, 0.5173, 0.5565, 0.63359, 0.78581, 1.1593", \
                            "0.5129, 0.52459, 0.54672, 0.58593, 0.66314, 0.81536, 1.1889", \
                            "0.55659, 0.56829, 0.59043, 0.62967, 0.70692, 0.85914, 1.2327", \
                            "0.61304, 0.62475, 0.64688, 0.68612, 0.76331, 0.91555, 1.2891", \
                            "0.67726, 0.68898, 0.7111, 0.75035, 0.82755, 0.97979, 1.3533");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.033772, 0.041387, 0.057323, 0.09092, 0.16951, 0.34843, 0.83296", \
                            "0.033778, 0.041393, 0.057306, 0.090981, 0.1695, 0.34842, 0.83296", \
                            "0.033775, 0.041392, 0.057267, 0.091012, 0.16947, 0.34834, 0.83293", \
                            "0.033775, 0.04139, 0.057304, 0.090779, 0.16951, 0.3484, 0.83288", \
                            "0.033777, 0.041381, 0.057306, 0.090751, 0.1695, 0.34836, 0.8329", \
                            "0.033769, 0.041385, 0.057276, 0.090736, 0.16935, 0.34847, 0.83295", \
                            "0.033784, 0.041388, 0.057266, 0.090735, 0.16939, 0.3485, 0.83298");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.486, 0.52659, 0.5817, 1.0418, 1.874", \
                            "0.51307, 0.55396, 0.60988, 1.0687, 1.9009", \
                            "0.55038, 0.59129, 0.64729, 1.1064, 1.9385", \
                            "0.76338, 0.8043, 0.86035, 1.3197, 2.1519", \
                            "1.0244, 1.0649, 1.12, 1.5779, 2.4099");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.039852, 0.081671, 0.15577, 0.81102, 1.999", \
                            "0.039857, 0.081652, 0.15583, 0.81096, 1.999", \
                            "0.039866, 0.081652, 0.15576, 0.81101, 1.999", \
                            "0.039909, 0.081682, 0.15581, 0.81101, 1.999", \
                            "0.040828, 0.082307, 0.15623, 0.81101, 1.999");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.16411, 0.19751, 0.23541, 0.46667, 0.8401", \
                            "0.19078, 0.22446, 0.26318, 0.49321, 0.86662", \
                            "0.22809, 0.26174, 0.30053, 0.53088, 0.90432", \
                            "0.42907, 0.46641, 0.50726, 0.73907, 1.1125", \
                            "0.62599, 0.67303, 0.72179, 0.96425, 1.3374");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.033743, 0.056817, 0.089989, 0.34992, 0.83198", \
                            "0.033758, 0.056822, 0.09005, 0.35012, 0.83199", \
                            "0.033743, 0.056862, 0.090043, 0.35001, 0.832", \
                            "0.041027, 0.063211, 0.09469, 0.35034, 0.83198", \
                            "0.055523, 0.080935, 0.1124, 0.35484, 0.8321");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.053366, 0.053497, 0.05385, 0.05428, 0.054723, 0.054984, 0.055108", \
                            "0.053321, 0.053471, 0.053789, 0.054194, 0.054627, 0.054894, 0.055022", \
                            "0.053215, 0.053363, 0.053694, 0.054119, 0.05444, 0.054705, 0.054831", \
                            "0.052934, 0.053084, 0.053409, 0.053832, 0.054221, 0.05448, 0.054608", \
                            "0.052654, 0.052805, 0.053132, 0.053569, 0.054051, 0.054309, 0.054435", \
                            "0.052468, 0.052617, 0.05295, 0.053395, 0.053899, 0.054158, 0.054284", \
                            "0.052538, 0.052688, 0.05302, 0.053461, 0.053908, 0.054169, 0.054293");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.050784, 0.050894, 0.05122, 0.051668, 0.052166, 0.05243, 0.052565", \
                            "0.050736, 0.050861, 0.051156, 0.051569, 0.052123, 0.052389, 0.052522", \
                            "0.050643, 0.050767, 0.05107, 0.051522, 0.051834, 0.05211, 0.052246", \
                            "0.050521, 0.050645, 0.050947, 0.051381, 0.05189, 0.052158, 0.052291", \
                            "0.050516, 0.050641, 0.050947, 0.051396, 0.051869, 0.052146, 0.052279", \
                            "0.050677, 0.050804, 0.051106, 0.051565, 0.051978, 0.052252, 0.052388", \
                            "0.051162, 0.051291, 0.051592, 0.052045, 0.052443, 0.052725, 0.052862");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.036963, 0.037223, 0.037553, 0.038336, 0.038436", \
                            "0.036799, 0.037059, 0.037413, 0.038178, 0.038262", \
                            "0.036709, 0.036968, 0.037322, 0.038055, 0.038143", \
                            "0.036572, 0.036765, 0.037067, 0.037861, 0.037995", \
                            "0.036803, 0.03687, 0.037082, 0.037794, 0.03799");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.037295, 0.037691, 0.038111, 0.038923, 0.039097", \
                            "0.037113, 0.037506, 0.037952, 0.038676, 0.038833", \
                            "0.037009, 0.03739, 0.037833, 0.038603, 0.03877", \
                            "0.036769, 0.037034, 0.037427, 0.038286, 0.0385", \
                            "0.036928, 0.037072, 0.037388, 0.038201, 0.038462");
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
                    values ("0.59558, 0.60799, 0.63438, 0.69172, 0.83216, 1.1568, 1.9903", \
                            "0.60302, 0.61545, 0.64189, 0.69916, 0.83922, 1.1639, 1.9973", \
                            "0.61791, 0.63034, 0.65681, 0.7143, 0.85482, 1.1795, 2.013", \
                            "0.64731, 0.65975, 0.68623, 0.74371, 0.88437, 1.209, 2.0425", \
                            "0.691, 0.70345, 0.72994, 0.78746, 0.92816, 1.2528, 2.0863", \
                            "0.74745, 0.7599, 0.78639, 0.84391, 0.98451, 1.3091, 2.1426", \
                            "0.81169, 0.82414, 0.85062, 0.90815, 1.0487, 1.3734, 2.2069");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.036971, 0.049456, 0.07989, 0.15485, 0.34961, 0.81094, 1.999", \
                            "0.036957, 0.049467, 0.079898, 0.15482, 0.34963, 0.81095, 1.999", \
                            "0.036969, 0.049463, 0.079914, 0.15477, 0.3497, 0.81096, 1.999", \
                            "0.036967, 0.04946, 0.079861, 0.15488, 0.34976, 0.81095, 1.999", \
                            "0.036954, 0.049449, 0.079896, 0.15488, 0.34974, 0.81096, 1.999", \
                            "0.036961, 0.049465, 0.079878, 0.15488, 0.34978, 0.81091, 1.999", \
                            "0.036954, 0.049451, 0.079908, 0.15488, 0.3497, 0.81088, 1.999");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.56575, 0.57657, 0.59703, 0.63434, 0.70775, 0.85723, 1.2309", \
                            "0.57323, 0.58407, 0.60458, 0.64181, 0.71462, 0.8641, 1.2377", \
                            "0.58765, 0.5985, 0.61903, 0.65645, 0.72967, 0.87914, 1.2528", \
                            "0.61426, 0.62511, 0.64568, 0.68319, 0.75661, 0.90609, 1.2797", \
                            "0.6542, 0.66505, 0.68561, 0.72319, 0.79698, 0.94647, 1.3201", \
                            "0.7076, 0.71845, 0.73902, 0.7766, 0.85054, 1, 1.3736", \
                            "0.77018, 0.78103, 0.80161, 0.83917, 0.91304, 1.0625, 1.4362");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.033324, 0.040778, 0.056061, 0.087469, 0.16277, 0.34487, 0.83328", \
                            "0.033329, 0.040763, 0.056057, 0.087424, 0.16278, 0.34487, 0.83328", \
                            "0.033318, 0.040759, 0.056052, 0.087495, 0.16291, 0.34483, 0.83327", \
                            "0.033329, 0.040757, 0.05606, 0.087544, 0.16294, 0.34485, 0.83326", \
                            "0.033328, 0.040762, 0.056033, 0.087448, 0.16277, 0.34485, 0.83328", \
                            "0.033317, 0.040771, 0.056044, 0.087498, 0.16282, 0.34484, 0.83326", \
                            "0.033319, 0.040771, 0.05606, 0.087489, 0.16277, 0.34483, 0.83329");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.23517, 0.27399, 0.31884, 0.58351, 0.96032", \
                            "0.26221, 0.30133, 0.34697, 0.61037, 0.98718", \
                            "0.29953, 0.33865, 0.38435, 0.64805, 1.0249", \
                            "0.51327, 0.55212, 0.59769, 0.86161, 1.2385", \
                            "0.75309, 0.79984, 0.85076, 1.1213, 1.4983");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.042575, 0.068384, 0.10876, 0.37418, 0.83715", \
                            "0.042575, 0.068391, 0.10876, 0.37437, 0.83719", \
                            "0.042565, 0.068391, 0.10877, 0.37421, 0.83719", \
                            "0.043352, 0.068694, 0.10908, 0.37426, 0.8372", \
                            "0.057623, 0.083235, 0.1219, 0.37741, 0.83755");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.34232, 0.40022, 0.46674, 0.93656, 1.77", \
                            "0.36912, 0.42733, 0.49466, 0.96319, 1.7966", \
                            "0.40639, 0.46461, 0.53203, 1.0008, 1.8342", \
                            "0.6135, 0.67117, 0.73829, 1.2071, 2.0405", \
                            "0.83689, 0.89352, 0.95917, 1.4263, 2.2596");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.054143, 0.1044, 0.17246, 0.81192, 1.999", \
                            "0.054141, 0.10442, 0.1724, 0.81193, 1.999", \
                            "0.054136, 0.10442, 0.17244, 0.8119, 1.999", \
                            "0.054278, 0.10434, 0.17248, 0.81191, 1.999", \
                            "0.055807, 0.10493, 0.17267, 0.81192, 1.999");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_x1_7x7") {
                    values ("0.050784, 0.050894, 0.05122, 0.051668, 0.052166, 0.05243, 0.052565", \
                            "0.050736, 0.050861, 0.051156, 0.051569, 0.052123, 0.052389, 0.052522", \
                            "0.050643, 0.050767, 0.05107, 0.051522, 0.051834, 0.05211, 0.052246", \
                            "0.050521, 0.050645, 0.050947, 0.051381, 0.05189, 0.052158, 0.052291", \
                            "0.050516, 0.050641, 0.050947, 0.051396, 0.051869, 0.052146, 0.052279", \
                            "0.050677, 0.050804, 0.051106, 0.051565, 0.051978, 0.052252, 0.052388", \
                            "0.051162, 0.051291, 0.051592, 0.052045, 0.052443, 0.052725, 0.052862");
                }
                fall_power ("energy_x1_7x7") {
                    values ("0.053366, 0.053497, 0.05385, 0.05428, 0.054723, 0.054984, 0.055108", \
                            "0.053321, 0.053471, 0.053789, 0.054194, 0.054627, 0.054894, 0.055022", \
                            "0.053215, 0.053363, 0.053694, 0.054119, 0.05444, 0.054705, 0.054831", \
                            "0.052934, 0.053084, 0.053409, 0.053832, 0.054221, 0.05448, 0.054608", \
                            "0.052654, 0.052805, 0.053132, 0.053569, 0.054051, 0.054309, 0.054435", \
                            "0.052468, 0.052617, 0.05295, 0.053395, 0.053899, 0.054158, 0.054284", \
                            "0.052538, 0.052688, 0.05302, 0.053461, 0.053908, 0.054169, 0.054293");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.036963, 0.037223, 0.037553, 0.038336, 0.038436", \
                            "0.036799, 0.037059, 0.037413, 0.038178, 0.038262", \
                            "0.036709, 0.036968, 0.037322, 0.038055, 0.038143", \
                            "0.036572, 0.036765, 0.037067, 0.037861, 0.037995", \
                            "0.036803, 0.03687, 0.037082, 0.037794, 0.03799");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.037295, 0.037691, 0.038111, 0.038923, 0.039097", \
                            "0.037113, 0.037506, 0.037952, 0.038676, 0.038833", \
                            "0.037009, 0.03739, 0.037833, 0.038603, 0.03877", \
                            "0.036769, 0.037034, 0.037427, 0.038286, 0.0385", \
                            "0.036928, 0.037072, 0.037388, 0.038201, 0.038462");
                }
            }
        }
    }
}
