/* folsa_buf_2 at tt_025C_1v80, written by folsa char from build/extracted/folsa_buf_2.spice; do not edit */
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
    cell ("folsa_buf_2") {
        area : 5.474;
        cell_leakage_power : 0.0041288;
        leakage_power () {
            when : "!A";
            value : 0.0053837;
        }
        leakage_power () {
            when : "A";
            value : 0.0028739;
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
            capacitance : 0.002116;
            rise_capacitance : 0.0021206;
            fall_capacitance : 0.0021115;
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
                    values ("0.059027, 0.070072, 0.095185, 0.15263, 0.29389, 0.62227, 1.4661", \
                            "0.066297, 0.077302, 0.10233, 0.15981, 0.30114, 0.62954, 1.4734", \
                            "0.081057, 0.091922, 0.11679, 0.17427, 0.3158, 0.64435, 1.4883", \
                            "0.10428, 0.11545, 0.1405, 0.198, 0.33971, 0.66844, 1.5125", \
                            "0.1309, 0.14283, 0.16821, 0.22585, 0.36778, 0.69657, 1.5407", \
                            "0.15924, 0.17316, 0.19986, 0.25739, 0.39935, 0.72834, 1.5726", \
                            "0.17847, 0.19628, 0.22701, 0.28549, 0.42674, 0.75575, 1.6002");
                }
                rise_transition ("delay_x2_7x7") {
                    values ("0.020887, 0.033527, 0.06615, 0.14606, 0.34661, 0.81459, 2.0179", \
                            "0.020913, 0.03356, 0.066172, 0.14607, 0.34661, 0.81459, 2.0179", \
                            "0.02103, 0.033653, 0.066218, 0.14611, 0.34662, 0.81459, 2.0179", \
                            "0.022927, 0.035103, 0.066912, 0.14626, 0.34669, 0.81462, 2.0179", \
                            "0.026744, 0.037978, 0.068553, 0.14714, 0.34706, 0.81466, 2.0179", \
                            "0.034218, 0.044469, 0.072298, 0.14835, 0.34791, 0.81507, 2.0179", \
                            "0.04625, 0.057044, 0.081654, 0.15201, 0.34865, 0.81598, 2.0184");
                }
                cell_fall ("delay_x2_7x7") {
                    values ("0.084658, 0.093272, 0.10922, 0.13877, 0.20309, 0.34853, 0.72174", \
                            "0.092564, 0.10115, 0.11709, 0.14665, 0.21097, 0.35642, 0.72962", \
                            "0.11021, 0.11876, 0.13465, 0.16423, 0.22857, 0.37402, 0.74723", \
                            "0.14698, 0.1555, 0.17141, 0.20109, 0.2655, 0.41099, 0.78421", \
                            "0.20709, 0.21684, 0.23413, 0.26501, 0.32998, 0.47538, 0.84857", \
                            "0.29628, 0.30848, 0.32922, 0.36328, 0.43053, 0.57667, 0.94956", \
                            "0.42826, 0.4437, 0.46989, 0.51037, 0.5819, 0.72873, 1.1024");
                }
                fall_transition ("delay_x2_7x7") {
                    values ("0.018639, 0.024596, 0.037922, 0.068431, 0.14686, 0.33685, 0.83001", \
                            "0.018675, 0.02468, 0.037984, 0.068448, 0.14686, 0.33685, 0.83001", \
                            "0.018694, 0.024743, 0.038116, 0.068616, 0.14688, 0.33687, 0.83002", \
                            "0.01897, 0.024993, 0.038337, 0.069135, 0.147, 0.33693, 0.83005", \
                            "0.023991, 0.029739, 0.042176, 0.071599, 0.14842, 0.33713, 0.83013", \
                            "0.032825, 0.039292, 0.05157, 0.078994, 0.15283, 0.33872, 0.83013", \
                            "0.0457, 0.053636, 0.06757, 0.09366, 0.16194, 0.34207, 0.83181");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x2_7x7") {
                    values ("0.0091757, 0.0094858, 0.0099376, 0.010315, 0.010514, 0.010591, 0.010622", \
                            "0.0089998, 0.0092905, 0.0097133, 0.010105, 0.010332, 0.010418, 0.010451", \
                            "0.0086984, 0.00893, 0.0092889, 0.0096791, 0.0099891, 0.010134, 0.010193", \
                            "0.0084165, 0.0085952, 0.0088947, 0.0093103, 0.0096609, 0.0098856, 0.0099899", \
                            "0.0083046, 0.0084317, 0.0086715, 0.0090243, 0.009399, 0.0096912, 0.0098567", \
                            "0.0084792, 0.0085525, 0.0087196, 0.0090049, 0.0094158, 0.0097632, 0.0099971", \
                            "0.0092241, 0.0092417, 0.0093278, 0.0095294, 0.0098726, 0.010231, 0.01053");
                }
                fall_power ("energy_x2_7x7") {
                    values ("0.015971, 0.016289, 0.016714, 0.017038, 0.017208, 0.017287, 0.017317", \
                            "0.015689, 0.015997, 0.016427, 0.016748, 0.016921, 0.017001, 0.017031", \
                            "0.015454, 0.015728, 0.016124, 0.016471, 0.016671, 0.016764, 0.0168", \
                            "0.015237, 0.015463, 0.015828, 0.016198, 0.016456, 0.01658, 0.016649", \
                            "0.015184, 0.015348, 0.015658, 0.016069, 0.016377, 0.01658, 0.016689", \
                            "0.015427, 0.015511, 0.015737, 0.016093, 0.016483, 0.016725, 0.016856", \
                            "0.01626, 0.016236, 0.016342, 0.016613, 0.016988, 0.017288, 0.017478");
                }
            }
        }
    }
}
