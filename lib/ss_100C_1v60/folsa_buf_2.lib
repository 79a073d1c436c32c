/* folsa_buf_2 at ss_100C_1v60, written by folsa char from build/extracted/folsa_buf_2.spice; do not edit */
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
    cell ("folsa_buf_2") {
        area : 5.474;
        cell_leakage_power : 0.007498;
        leakage_power () {
            when : "!A";
            value : 0.0068614;
        }
        leakage_power () {
            when : "A";
            value : 0.0081347;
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0020828;
            rise_capacitance : 0.0020857;
            fall_capacitance : 0.0020798;
            max_transition : 1.2;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.3;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_x2_7x7") {
                    values ("0.091213, 0.10692, 0.14203, 0.22177, 0.41803, 0.87452, 2.0477", \
                            "0.099427, 0.11512, 0.15021, 0.23002, 0.4263, 0.88277, 2.056", \
                            "0.11623, 0.13177, 0.1667, 0.24656, 0.44301, 0.89957, 2.0728", \
                            "0.14959, 0.165, 0.19974, 0.27956, 0.47629, 0.93307, 2.1064", \
                            "0.19857, 0.21497, 0.2502, 0.33017, 0.52692, 0.98389, 2.1574", \
                            "0.26515, 0.28337, 0.32017, 0.40042, 0.5976, 1.0546, 2.2282", \
                            "0.35143, 0.37314, 0.41318, 0.49432, 0.69128, 1.149, 2.3225");
                }
                rise_transition ("delay_x2_7x7") {
                    values ("0.030952, 0.048341, 0.09289, 0.20234, 0.47762, 1.1201, 2.7722", \
                            "0.030983, 0.048365, 0.092905, 0.20234, 0.47762, 1.1201, 2.7722", \
                            "0.031282, 0.048578, 0.092926, 0.20237, 0.47763, 1.1201, 2.7722", \
                            "0.032558, 0.049345, 0.093392, 0.2024, 0.47763, 1.1201, 2.7722", \
                            "0.037596, 0.053765, 0.095512, 0.20307, 0.47778, 1.1202, 2.7722", \
                            "0.045612, 0.059992, 0.099463, 0.20493, 0.47864, 1.1202, 2.7722", \
                            "0.059257, 0.07188, 0.10789, 0.20833, 0.48032, 1.1214, 2.7722");
                }
                cell_fall ("delay_x2_7x7") {
                    values ("0.12643, 0.13899, 0.16268, 0.20743, 0.30674, 0.533, 1.1138", \
                            "0.13491, 0.14747, 0.17117, 0.21594, 0.31526, 0.54152, 1.1223", \
                            "0.15331, 0.16585, 0.18952, 0.23431, 0.33364, 0.5599, 1.1406", \
                            "0.192, 0.20448, 0.22814, 0.273, 0.37239, 0.59867, 1.1794", \
                            "0.26482, 0.27729, 0.30135, 0.3464, 0.4459, 0.67225, 1.253", \
                            "0.38404, 0.39918, 0.42618, 0.47417, 0.57512, 0.80141, 1.3822", \
                            "0.56106, 0.58034, 0.61324, 0.66674, 0.77154, 0.9995, 1.5799");
                }
                fall_transition ("delay_x2_7x7") {
                    values ("0.027091, 0.036284, 0.057103, 0.10522, 0.22929, 0.52799, 1.3012", \
                            "0.02716, 0.036336, 0.057139, 0.10524, 0.22929, 0.52799, 1.3012", \
                            "0.027346, 0.036537, 0.057273, 0.10528, 0.22932, 0.52801, 1.3012", \
                            "0.028392, 0.038011, 0.057955, 0.10574, 0.2294, 0.52804, 1.3012", \
                            "0.029911, 0.03979, 0.060545, 0.10645, 0.22979, 0.52811, 1.3012", \
                            "0.041763, 0.049708, 0.068142, 0.11216, 0.23215, 0.5283, 1.3012", \
                            "0.054825, 0.064602, 0.083159, 0.1255, 0.24011, 0.53172, 1.3016");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x2_7x7") {
                    values ("0.0075994, 0.0078381, 0.0081603, 0.0084069, 0.0085267, 0.0085711, 0.0085887", \
                            "0.0074929, 0.0077271, 0.0080486, 0.0083072, 0.0084334, 0.0084751, 0.0084895", \
                            "0.0073301, 0.0075357, 0.0078237, 0.0080985, 0.0082625, 0.0083231, 0.0083423", \
                            "0.0070218, 0.0071707, 0.0074294, 0.007716, 0.0079429, 0.0080511, 0.0080942", \
                            "0.0069453, 0.0071204, 0.0072305, 0.0075352, 0.007802, 0.0079647, 0.008043", \
                            "0.0068189, 0.0068727, 0.0070624, 0.0072982, 0.0075756, 0.0077903, 0.007915", \
                            "0.0069145, 0.0069834, 0.007108, 0.007296, 0.0075619, 0.0078095, 0.0079886");
                }
                fall_power ("energy_x2_7x7") {
                    values ("0.012771, 0.013037, 0.013373, 0.013622, 0.013747, 0.013804, 0.013825", \
                            "0.012608, 0.012869, 0.013222, 0.013465, 0.01359, 0.013646, 0.013665", \
                            "0.012438, 0.01269, 0.013019, 0.013274, 0.013407, 0.013466, 0.013488", \
                            "0.012309, 0.012483, 0.012778, 0.013057, 0.013225, 0.013297, 0.013336", \
                            "0.011948, 0.01222, 0.012519, 0.012843, 0.013067, 0.013184, 0.013241", \
                            "0.012109, 0.012166, 0.012421, 0.012692, 0.012981, 0.013149, 0.013237", \
                            "0.01217, 0.012243, 0.012422, 0.012694, 0.012994, 0.013219, 0.013352");
                }
            }
        }
    }
}
