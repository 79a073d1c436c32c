/* folsa_dfbbp_tg_1 whose clear_preset_var1 is not a Liberty value */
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
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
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
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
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
        index_1 ("0.03, 0.15, 0.6");
        index_2 ("0.03, 0.15, 0.6");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.15, 0.6");
    }
    cell ("folsa_dfbbp_tg_1") {
        area : 12.0428;
        cell_leakage_power : 0.0091;
        leakage_power () {
            when : "!CLK & !D & RESET_B & SET_B & !Q & Q_N";
            value : 0.0061;
        }
        leakage_power () {
            when : "!CLK & !D & RESET_B & SET_B & Q & !Q_N";
            value : 0.0094;
        }
        leakage_power () {
            when : "!CLK & D & RESET_B & SET_B & !Q & Q_N";
            value : 0.0072;
        }
        leakage_power () {
            when : "!CLK & D & RESET_B & SET_B & Q & !Q_N";
            value : 0.0088;
        }
        leakage_power () {
            when : "CLK & !D & RESET_B & SET_B & !Q & Q_N";
            value : 0.0065;
        }
        leakage_power () {
            when : "CLK & !D & RESET_B & SET_B & Q & !Q_N";
            value : 0.0097;
        }
        leakage_power () {
            when : "CLK & D & RESET_B & SET_B & !Q & Q_N";
            value : 0.0069;
        }
        leakage_power () {
            when : "CLK & D & RESET_B & SET_B & Q & !Q_N";
            value : 0.0091;
        }
        leakage_power () {
            when : "!CLK & !D & RESET_B & !SET_B & Q & !Q_N";
            value : 0.0103;
        }
        leakage_power () {
            when : "!CLK & D & RESET_B & !SET_B & Q & !Q_N";
            value : 0.0079;
        }
        leakage_power () {
            when : "CLK & !D & RESET_B & !SET_B & Q & !Q_N";
            value : 0.0108;
        }
        leakage_power () {
            when : "CLK & D & RESET_B & !SET_B & Q & !Q_N";
            value : 0.0083;
        }
        leakage_power () {
            when : "!CLK & !D & !RESET_B & SET_B & !Q & Q_N";
            value : 0.0076;
        }
        leakage_power () {
            when : "!CLK & D & !RESET_B & SET_B & !Q & Q_N";
            value : 0.0101;
        }
        leakage_power () {
            when : "CLK & !D & !RESET_B & SET_B & !Q & Q_N";
            value : 0.0081;
        }
        leakage_power () {
            when : "CLK & D & !RESET_B & SET_B & !Q & Q_N";
            value : 0.0098;
        }
        leakage_power () {
            when : "!CLK & !D & !RESET_B & !SET_B & !Q & !Q_N";
            value : 0.0117;
        }
        leakage_power () {
            when : "!CLK & D & !RESET_B & !SET_B & !Q & !Q_N";
            value : 0.0112;
        }
        leakage_power () {
            when : "CLK & !D & !RESET_B & !SET_B & !Q & !Q_N";
            value : 0.0121;
        }
        leakage_power () {
            when : "CLK & D & !RESET_B & !SET_B & !Q & !Q_N";
            value : 0.0109;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
            preset : "!SET_B";
            clear_preset_var1 : "Q";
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
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0017;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    values ("0.1882, 0.2026, 0.2566");
                }
                fall_constraint ("width_3") {
                    values ("0.2129, 0.2273, 0.2813");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0016;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.1205, 0.1121, 0.0806", \
                            "0.1457, 0.1373, 0.1058", \
                            "0.2402, 0.2318, 0.2003");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.1576, 0.148, 0.112", \
                            "0.1864, 0.1768, 0.1408", \
                            "0.2944, 0.2848, 0.2488");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.0521, -0.0449, -0.0179", \
                            "-0.0629, -0.0557, -0.0287", \
                            "-0.1034, -0.0962, -0.0692");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.0844, -0.0784, -0.0559", \
                            "-0.0976, -0.0916, -0.0691", \
                            "-0.1471, -0.1411, -0.1186");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0035;
            rise_capacitance : 0.0035;
            fall_capacitance : 0.0034;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.0967, 0.0907, 0.0682", \
                            "0.1159, 0.1099, 0.0874", \
                            "0.1879, 0.1819, 0.1594");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.0456, -0.0408, -0.0228", \
                            "-0.054, -0.0492, -0.0312", \
                            "-0.0855, -0.0807, -0.0627");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    values ("0.1564, 0.1708, 0.2248");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0036;
            rise_capacitance : 0.0036;
            fall_capacitance : 0.0035;
            max_transition : 1.2;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.1104, 0.1032, 0.0762", \
                            "0.1308, 0.1236, 0.0966", \
                            "0.2073, 0.2001, 0.1731");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.0595, -0.0547, -0.0367", \
                            "-0.0691, -0.0643, -0.0463", \
                            "-0.1051, -0.1003, -0.0823");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    values ("0.173, 0.1874, 0.2414");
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
                cell_rise ("delay_7x7") {
                    values ("0.25843, 0.26974, 0.2952, 0.34992, 0.49194, 0.81587, 1.6522", \
                            "0.26359, 0.2719, 0.29813, 0.35749, 0.49781, 0.82794, 1.6652", \
                            "0.26777, 0.28022, 0.3039, 0.36468, 0.51076, 0.84076, 1.687", \
                            "0.28048, 0.29028, 0.31873, 0.37793, 0.52703, 0.86505, 1.7152", \
                            "0.2983, 0.31272, 0.33934, 0.40454, 0.55409, 0.89802, 1.7614", \
                            "0.33445, 0.35044, 0.38292, 0.44816, 0.60681, 0.9556, 1.8327", \
                            "0.4104, 0.42512, 0.46093, 0.53468, 0.69773, 1.0618, 1.9548");
                }
                rise_transition ("delay_7x7") {
                    values ("0.02617, 0.039576, 0.072946, 0.15283, 0.35225, 0.81713, 2.0118", \
                            "0.026396, 0.03991, 0.07344, 0.15357, 0.35337, 0.81881, 2.0144", \
                            "0.026739, 0.040387, 0.074117, 0.15455, 0.35482, 0.82098, 2.0177", \
                            "0.027305, 0.041132, 0.075131, 0.15596, 0.35688, 0.82399, 2.0223", \
                            "0.028225, 0.042287, 0.076638, 0.158, 0.35975, 0.8281, 2.0285", \
                            "0.029879, 0.044273, 0.079122, 0.16123, 0.36415, 0.83427, 2.0375", \
                            "0.032921, 0.047785, 0.083337, 0.1665, 0.37109, 0.8437, 2.051");
                }
                cell_fall ("delay_7x7") {
                    values ("0.28489, 0.29146, 0.30507, 0.33135, 0.40227, 0.5603, 0.97004", \
                            "0.29031, 0.29388, 0.30826, 0.33918, 0.4084, 0.57263, 0.98329", \
                            "0.29501, 0.30272, 0.31455, 0.34689, 0.42187, 0.58597, 1.0056", \
                            "0.30876, 0.31382, 0.33042, 0.36118, 0.43918, 0.6113, 1.0349", \
                            "0.32853, 0.33821, 0.35298, 0.38974, 0.46819, 0.64622, 1.083", \
                            "0.36858, 0.37983, 0.40046, 0.43726, 0.52481, 0.7077, 1.1582", \
                            "0.45233, 0.46231, 0.48627, 0.53158, 0.62353, 0.82174, 1.2881");
                }
                fall_transition ("delay_7x7") {
                    values ("0.01509, 0.020756, 0.034776, 0.068224, 0.15154, 0.34552, 0.84359", \
                            "0.015296, 0.02107, 0.03525, 0.068939, 0.15264, 0.34718, 0.84619", \
                            "0.015599, 0.021507, 0.035887, 0.069876, 0.15405, 0.34931, 0.84948", \
                            "0.016085, 0.022172, 0.036821, 0.071214, 0.15603, 0.35224, 0.85397", \
                            "0.016855, 0.023177, 0.038178, 0.073099, 0.15875, 0.3562, 0.85997", \
                            "0.018209, 0.024863, 0.040362, 0.076028, 0.16285, 0.36207, 0.86873", \
                            "0.020651, 0.027775, 0.043977, 0.080698, 0.16919, 0.3709, 0.88165");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.19079, 0.2263, 0.28476, 0.75131, 1.5913", \
                            "0.20057, 0.23544, 0.29646, 0.77664, 1.623", \
                            "0.2085, 0.24899, 0.30843, 0.79615, 1.6534", \
                            "0.26017, 0.30388, 0.37286, 0.8809, 1.7616", \
                            "0.32302, 0.37579, 0.44628, 0.97754, 1.8741");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.025965, 0.072706, 0.15253, 0.81633, 2.0101", \
                            "0.026534, 0.073877, 0.15425, 0.82018, 2.016", \
                            "0.0271, 0.074891, 0.15566, 0.82319, 2.0206", \
                            "0.029674, 0.078882, 0.16093, 0.83347, 2.0358", \
                            "0.032716, 0.083097, 0.1662, 0.8429, 2.0493");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.21785, 0.23659, 0.26631, 0.49336, 0.9022", \
                            "0.22853, 0.24663, 0.27891, 0.51959, 0.93486", \
                            "0.23765, 0.26138, 0.29208, 0.5403, 0.96649", \
                            "0.29608, 0.32302, 0.36326, 0.6318, 1.0814", \
                            "0.36792, 0.40393, 0.44568, 0.73744, 1.2029");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.01488, 0.034496, 0.067824, 0.34412, 0.84039", \
                            "0.015389, 0.035607, 0.069476, 0.34791, 0.84628", \
                            "0.015875, 0.036541, 0.070814, 0.35084, 0.85077", \
                            "0.017999, 0.040082, 0.075628, 0.36067, 0.86553", \
                            "0.020441, 0.043697, 0.080298, 0.3695, 0.87845");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    values ("0.011321, 0.01154, 0.011428, 0.011313, 0.011521, 0.011383, 0.011201", \
                            "0.011473, 0.011362, 0.01158, 0.011465, 0.011343, 0.011535, 0.011353", \
                            "0.011667, 0.011556, 0.011444, 0.011659, 0.011537, 0.011399, 0.011547", \
                            "0.011615, 0.011834, 0.011722, 0.011607, 0.011815, 0.011677, 0.011495", \
                            "0.01204, 0.011929, 0.012147, 0.012032, 0.01191, 0.012102, 0.01192", \
                            "0.01278, 0.012669, 0.012557, 0.012772, 0.01265, 0.012512, 0.01266", \
                            "0.01382, 0.014039, 0.013927, 0.013812, 0.01402, 0.013882, 0.0137");
                }
                fall_power ("energy_7x7") {
                    values ("0.012619, 0.012838, 0.012725, 0.01261, 0.012816, 0.012675, 0.012484", \
                            "0.012767, 0.012656, 0.012873, 0.012758, 0.012634, 0.012823, 0.012632", \
                            "0.012953, 0.012842, 0.012729, 0.012944, 0.012821, 0.012679, 0.012818", \
                            "0.012885, 0.013104, 0.012991, 0.012876, 0.013083, 0.012941, 0.01275", \
                            "0.01328, 0.013169, 0.013386, 0.013271, 0.013147, 0.013336, 0.013145", \
                            "0.01396, 0.013849, 0.013736, 0.013951, 0.013828, 0.013686, 0.013825", \
                            "0.01488, 0.015099, 0.014986, 0.014871, 0.015078, 0.014936, 0.014745");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.0071157, 0.0073336, 0.00722, 0.00708, 0.007246", \
                            "0.0073217, 0.0072096, 0.007426, 0.007286, 0.007122", \
                            "0.0075597, 0.0074476, 0.007334, 0.007524, 0.00736", \
                            "0.0080597, 0.0082776, 0.008164, 0.008024, 0.00819", \
                            "0.0091297, 0.0090176, 0.009234, 0.009094, 0.00893");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.0078146, 0.0080322, 0.007918, 0.007773, 0.00793", \
                            "0.0080146, 0.0079022, 0.008118, 0.007973, 0.0078", \
                            "0.0082446, 0.0081322, 0.008018, 0.008203, 0.00803", \
                            "0.0086996, 0.0089172, 0.008803, 0.008658, 0.008815", \
                            "0.0097097, 0.0095972, 0.009813, 0.009668, 0.009495");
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
                cell_rise ("delay_7x7") {
                    values ("0.30891, 0.32018, 0.34557, 0.40011, 0.54168, 0.86456, 1.6982", \
                            "0.31424, 0.32253, 0.34868, 0.40786, 0.54773, 0.87681, 1.7114", \
                            "0.31879, 0.33121, 0.35481, 0.41541, 0.56104, 0.88999, 1.7336", \
                            "0.33221, 0.34198, 0.37036, 0.42938, 0.57803, 0.915, 1.7625", \
                            "0.35139, 0.36577, 0.39232, 0.45734, 0.60644, 0.94932, 1.81", \
                            "0.39024, 0.4062, 0.4386, 0.50366, 0.66186, 1.0096, 1.884", \
                            "0.47158, 0.48627, 0.52201, 0.59558, 0.75818, 1.1212, 2.0115");
                }
                rise_transition ("delay_7x7") {
                    values ("0.026475, 0.039891, 0.073286, 0.15323, 0.3528, 0.81803, 2.0136", \
                            "0.026701, 0.040225, 0.07378, 0.15397, 0.35392, 0.81971, 2.0162", \
                            "0.027044, 0.040702, 0.074457, 0.15495, 0.35537, 0.82188, 2.0195", \
                            "0.02761, 0.041447, 0.075471, 0.15636, 0.35743, 0.82489, 2.0241", \
                            "0.02853, 0.042602, 0.076978, 0.1584, 0.3603, 0.829, 2.0303", \
                            "0.030184, 0.044588, 0.079462, 0.16163, 0.3647, 0.83517, 2.0393", \
                            "0.033226, 0.0481, 0.083677, 0.1669, 0.37164, 0.8446, 2.0528");
                }
                cell_fall ("delay_7x7") {
                    values ("0.29131, 0.2979, 0.31156, 0.33796, 0.40918, 0.56791, 0.97945", \
                            "0.29655, 0.30014, 0.31457, 0.34561, 0.41513, 0.58006, 0.99252", \
                            "0.30089, 0.30862, 0.3205, 0.35296, 0.42824, 0.59304, 1.0145", \
                            "0.31392, 0.319, 0.33565, 0.36653, 0.44483, 0.61765, 1.043", \
                            "0.33234, 0.34204, 0.35686, 0.39374, 0.47249, 0.65122, 1.0898", \
                            "0.36969, 0.38096, 0.40164, 0.43856, 0.52641, 0.71, 1.1623", \
                            "0.44804, 0.45804, 0.48205, 0.52748, 0.61973, 0.81864, 1.2868");
                }
                fall_transition ("delay_7x7") {
                    values ("0.015285, 0.020941, 0.034936, 0.068324, 0.15149, 0.34512, 0.84229", \
                            "0.015491, 0.021255, 0.03541, 0.069039, 0.15259, 0.34678, 0.84489", \
                            "0.015794, 0.021692, 0.036047, 0.069976, 0.154, 0.34891, 0.84818", \
                            "0.01628, 0.022357, 0.036981, 0.071314, 0.15598, 0.35184, 0.85267", \
                            "0.01705, 0.023362, 0.038338, 0.073199, 0.1587, 0.3558, 0.85867", \
                            "0.018404, 0.025048, 0.040522, 0.076128, 0.1628, 0.36167, 0.86743", \
                            "0.020846, 0.02796, 0.044137, 0.080798, 0.16914, 0.3705, 0.88035");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_x1_5x5") {
                    values ("0.15685, 0.17566, 0.2055, 0.43355, 0.84419", \
                            "0.16627, 0.18444, 0.21684, 0.45852, 0.87559", \
                            "0.17371, 0.19751, 0.22833, 0.47755, 0.90554", \
                            "0.22269, 0.2497, 0.29006, 0.5596, 1.011", \
                            "0.28193, 0.31801, 0.35988, 0.65264, 1.1199");
                }
                fall_transition ("delay_x1_5x5") {
                    values ("0.014975, 0.034556, 0.067824, 0.34362, 0.83899", \
                            "0.015484, 0.035667, 0.069476, 0.34741, 0.84488", \
                            "0.01597, 0.036601, 0.070814, 0.35034, 0.84937", \
                            "0.018094, 0.040142, 0.075628, 0.36017, 0.86413", \
                            "0.020536, 0.043757, 0.080298, 0.369, 0.87705");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_x1_5x5") {
                    values ("0.24487, 0.28027, 0.33855, 0.8036, 1.6408", \
                            "0.25579, 0.29055, 0.35139, 0.83007, 1.6737", \
                            "0.26523, 0.30562, 0.36488, 0.8511, 1.7057", \
                            "0.32546, 0.36906, 0.43786, 0.9444, 1.8224", \
                            "0.3997, 0.45237, 0.52268, 1.0524, 1.9463");
                }
                rise_transition ("delay_x1_5x5") {
                    values ("0.02626, 0.072966, 0.15273, 0.81603, 2.0089", \
                            "0.026829, 0.074137, 0.15445, 0.81988, 2.0148", \
                            "0.027395, 0.075151, 0.15586, 0.82289, 2.0194", \
                            "0.029969, 0.079142, 0.16113, 0.83317, 2.0346", \
                            "0.033011, 0.083357, 0.1664, 0.8426, 2.0481");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    values ("0.01192, 0.012139, 0.012027, 0.011912, 0.01212, 0.011982, 0.0118", \
                            "0.01207, 0.011959, 0.012177, 0.012062, 0.01194, 0.012132, 0.01195", \
                            "0.01226, 0.012149, 0.012037, 0.012252, 0.01213, 0.011992, 0.01214", \
                            "0.0122, 0.012419, 0.012307, 0.012192, 0.0124, 0.012262, 0.01208", \
                            "0.01261, 0.012499, 0.012717, 0.012602, 0.01248, 0.012672, 0.01249", \
                            "0.01332, 0.013209, 0.013097, 0.013312, 0.01319, 0.013052, 0.0132", \
                            "0.0143, 0.014519, 0.014407, 0.014292, 0.0145, 0.014362, 0.01418");
                }
                fall_power ("energy_7x7") {
                    values ("0.012218, 0.012437, 0.012324, 0.012209, 0.012416, 0.012274, 0.012083", \
                            "0.012364, 0.012253, 0.01247, 0.012355, 0.012232, 0.01242, 0.012229", \
                            "0.012546, 0.012435, 0.012322, 0.012537, 0.012414, 0.012272, 0.012411", \
                            "0.01247, 0.012689, 0.012576, 0.012461, 0.012667, 0.012526, 0.012335", \
                            "0.01285, 0.012739, 0.012956, 0.012841, 0.012718, 0.012906, 0.012715", \
                            "0.0135, 0.013389, 0.013276, 0.013491, 0.013368, 0.013226, 0.013365", \
                            "0.01436, 0.014579, 0.014466, 0.014351, 0.014558, 0.014416, 0.014225");
                }
            }
            internal_power () {
                related_pin : "SET_B";
                fall_power ("energy_x1_5x5") {
                    values ("0.0064137, 0.0066316, 0.006518, 0.006378, 0.006544", \
                            "0.0066077, 0.0064956, 0.006712, 0.006572, 0.006408", \
                            "0.0068297, 0.0067176, 0.006604, 0.006794, 0.00663", \
                            "0.0072397, 0.0074576, 0.007344, 0.007204, 0.00737", \
                            "0.0081897, 0.0080776, 0.008294, 0.008154, 0.00799");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("energy_x1_5x5") {
                    values ("0.0083167, 0.0085342, 0.00842, 0.008275, 0.008432", \
                            "0.0085287, 0.0084162, 0.008632, 0.008487, 0.008314", \
                            "0.0087747, 0.0086622, 0.008548, 0.008733, 0.00856", \
                            "0.0093197, 0.0095372, 0.009423, 0.009278, 0.009435", \
                            "0.01045, 0.010337, 0.010553, 0.010408, 0.010235");
                }
            }
        }
    }
}
