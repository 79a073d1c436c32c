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
        cell_leakage_power : 0.0074922;
        leakage_power () {
            when : "!A";
            value : 0.0068653;
        }
        leakage_power () {
            when : "A";
            value : 0.0081191;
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
            capacitance : 0.0020658;
            rise_capacitance : 0.0020688;
            fall_capacitance : 0.0020629;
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
                    values ("0.091053, 0.10695, 0.14252, 0.22338, 0.42241, 0.88536, 2.0752", \
                            "0.099276, 0.11515, 0.15071, 0.23163, 0.43068, 0.89362, 2.0834", \
                            "0.11609, 0.1318, 0.1672, 0.24818, 0.44741, 0.91042, 2.1002", \
                            "0.14943, 0.16501, 0.20021, 0.28114, 0.48066, 0.9439, 2.1338", \
                            "0.19825, 0.21484, 0.2505, 0.33157, 0.53112, 0.99456, 2.1846", \
                            "0.26464, 0.28303, 0.32022, 0.40156, 0.60151, 1.065, 2.2552", \
                            "0.35063, 0.37248, 0.41285, 0.49502, 0.69477, 1.1589, 2.349");
                }
                rise_transition ("delay_x2_7x7") {
                    values ("0.031076, 0.048725, 0.093955, 0.205, 0.48419, 1.1358, 2.8113", \
                            "0.031113, 0.048758, 0.093965, 0.205, 0.48419, 1.1358, 2.8113", \
                            "0.031411, 0.04895, 0.094022, 0.20502, 0.4842, 1.1358, 2.8113", \
                            "0.032684, 0.049695, 0.094405, 0.20512, 0.48425, 1.1358, 2.8113", \
                            "0.0377, 0.054088, 0.096633, 0.20581, 0.4843, 1.1359, 2.8113", \
                            "0.045815, 0.0602, 0.10047, 0.20765, 0.48516, 1.1359, 2.8113", \
                            "0.05931, 0.072143, 0.1087, 0.21089, 0.48679, 1.1371, 2.8114");
                }
                cell_fall ("delay_x2_7x7") {
                    values ("0.12693, 0.13956, 0.16333, 0.20816, 0.30753, 0.5338, 1.1146", \
                            "0.13539, 0.14802, 0.17181, 0.21666, 0.31603, 0.54229, 1.123", \
                            "0.15377, 0.16638, 0.19013, 0.235, 0.33438, 0.56065, 1.1414", \
                            "0.19246, 0.20502, 0.22873, 0.27367, 0.3731, 0.5994, 1.1802", \
                            "0.26526, 0.27783, 0.30194, 0.34707, 0.44662, 0.67297, 1.2538", \
                            "0.38469, 0.39986, 0.42699, 0.47503, 0.57602, 0.80232, 1.3831", \
                            "0.56195, 0.58132, 0.6143, 0.66796, 0.77283, 1.0008, 1.5812");
                }
                fall_transition ("delay_x2_7x7") {
                    values ("0.027177, 0.036396, 0.05724, 0.10535, 0.22936, 0.52802, 1.3012", \
                            "0.027223, 0.036447, 0.057276, 0.10536, 0.22936, 0.52802, 1.3012", \
                            "0.027545, 0.036639, 0.057381, 0.10541, 0.22939, 0.52803, 1.3012", \
                            "0.028358, 0.038183, 0.058206, 0.10585, 0.22949, 0.52808, 1.3012", \
                            "0.02979, 0.039779, 0.060642, 0.10665, 0.22985, 0.52812, 1.3012", \
                            "0.04167, 0.049811, 0.068357, 0.11244, 0.23221, 0.52831, 1.3012", \
                            "0.054968, 0.064658, 0.08349, 0.12559, 0.2403, 0.53175, 1.3016");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x2_7x7") {
                    values ("0.0075369, 0.0077772, 0.0081005, 0.0083469, 0.0084664, 0.0085119, 0.0085295", \
                            "0.0074323, 0.0076679, 0.0079904, 0.0082489, 0.0083749, 0.0084159, 0.0084303", \
                            "0.0072713, 0.0074781, 0.007767, 0.0080425, 0.0082065, 0.0082671, 0.0082863", \
                            "0.0069655, 0.0071158, 0.0073754, 0.0076621, 0.0078893, 0.0079983, 0.0080398", \
                            "0.0068861, 0.0070647, 0.0071787, 0.0074827, 0.0077499, 0.0079135, 0.0079902", \
                            "0.0067612, 0.0068198, 0.0070088, 0.0072446, 0.0075232, 0.0077375, 0.0078622", \
                            "0.0068569, 0.0069292, 0.0070523, 0.0072421, 0.0075081, 0.0077567, 0.0079358");
                }
                fall_power ("energy_x2_7x7") {
                    values ("0.012688, 0.012954, 0.01329, 0.013536, 0.013659, 0.013716, 0.013737", \
                            "0.012525, 0.012787, 0.013138, 0.013379, 0.013502, 0.013558, 0.013577", \
                            "0.012358, 0.012608, 0.012936, 0.013189, 0.01332, 0.013379, 0.013401", \
                            "0.012228, 0.012406, 0.012698, 0.012975, 0.013141, 0.013212, 0.01325", \
                            "0.011871, 0.012146, 0.012442, 0.012764, 0.012984, 0.0131, 0.013156", \
                            "0.012034, 0.012087, 0.012344, 0.012615, 0.012901, 0.013067, 0.013153", \
                            "0.012097, 0.012166, 0.012347, 0.012617, 0.012915, 0.013137, 0.013268");
                }
            }
        }
    }
}
