/* folsa_inv_1 at ss_100C_1v60, written by folsa char from build/extracted/folsa_inv_1.spice; do not edit */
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
    cell ("folsa_inv_1") {
        area : 3.2844;
        cell_leakage_power : 0.0033984;
        leakage_power () {
            when : "!A";
            value : 0.003312;
        }
        leakage_power () {
            when : "A";
            value : 0.0034848;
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
            capacitance : 0.0019856;
            rise_capacitance : 0.0019879;
            fall_capacitance : 0.0019833;
            max_transition : 1.2;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_x1_7x7") {
                    values ("0.03823, 0.052304, 0.086141, 0.16594, 0.36447, 0.82724, 2.017", \
                            "0.046553, 0.060704, 0.094962, 0.17526, 0.37413, 0.83707, 2.0269", \
                            "0.065618, 0.079478, 0.11362, 0.19422, 0.39352, 0.85673, 2.0467", \
                            "0.10041, 0.11818, 0.15257, 0.23299, 0.43255, 0.89613, 2.0863", \
                            "0.14859, 0.17595, 0.22443, 0.30706, 0.50645, 0.97029, 2.1608", \
                            "0.21976, 0.26228, 0.33707, 0.45264, 0.65552, 1.1193, 2.31", \
                            "0.32454, 0.38983, 0.50555, 0.68349, 0.95318, 1.4182, 2.6089");
                }
                rise_transition ("delay_x1_7x7") {
                    values ("0.032556, 0.051181, 0.097729, 0.20943, 0.48869, 1.1403, 2.8158", \
                            "0.032566, 0.051206, 0.097741, 0.20944, 0.48869, 1.1403, 2.8158", \
                            "0.034439, 0.051374, 0.097755, 0.20945, 0.4887, 1.1403, 2.8158", \
                            "0.050105, 0.062104, 0.1006, 0.20955, 0.48872, 1.1403, 2.8158", \
                            "0.077288, 0.093317, 0.1243, 0.2155, 0.48874, 1.1404, 2.8158", \
                            "0.12209, 0.14549, 0.18749, 0.26181, 0.49617, 1.1404, 2.8158", \
                            "0.19202, 0.22884, 0.29177, 0.39011, 0.57724, 1.1468, 2.8158");
                }
                cell_fall ("delay_x1_7x7") {
                    values ("0.021833, 0.028587, 0.044968, 0.08382, 0.18066, 0.40648, 0.98709", \
                            "0.029826, 0.036728, 0.053326, 0.092343, 0.18927, 0.41513, 0.99576", \
                            "0.044117, 0.053114, 0.070299, 0.10947, 0.20652, 0.43244, 1.0131", \
                            "0.062525, 0.076559, 0.10196, 0.14405, 0.24112, 0.46709, 1.0478", \
                            "0.084417, 0.10558, 0.14364, 0.20422, 0.30641, 0.53229, 1.113", \
                            "0.10963, 0.14192, 0.19948, 0.29007, 0.43223, 0.66324, 1.2436", \
                            "0.13152, 0.18107, 0.26901, 0.40599, 0.61776, 0.92287, 1.5055");
                }
                fall_transition ("delay_x1_7x7") {
                    values ("0.014863, 0.023446, 0.044913, 0.09646, 0.22534, 0.52608, 1.2994", \
                            "0.015254, 0.023499, 0.044943, 0.096473, 0.22535, 0.52608, 1.2994", \
                            "0.022397, 0.028532, 0.046464, 0.096529, 0.22538, 0.52609, 1.2994", \
                            "0.036018, 0.044519, 0.060704, 0.10152, 0.22552, 0.52615, 1.2994", \
                            "0.05725, 0.06913, 0.091291, 0.12934, 0.23346, 0.52621, 1.2995", \
                            "0.092696, 0.10996, 0.14111, 0.19283, 0.28448, 0.53565, 1.2995", \
                            "0.15157, 0.17768, 0.22323, 0.29604, 0.41705, 0.6256, 1.3054");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_x1_7x7") {
                    values ("0.0046266, 0.0047055, 0.0047705, 0.0048139, 0.0048357, 0.0048518, 0.0048559", \
                            "0.0044364, 0.0045308, 0.0046526, 0.0047445, 0.0048027, 0.0048361, 0.0048479", \
                            "0.0043222, 0.0043923, 0.004509, 0.0046368, 0.0047424, 0.0048053, 0.0048335", \
                            "0.0042658, 0.0043086, 0.0043892, 0.0045088, 0.004647, 0.0047429, 0.0048031", \
                            "0.0042656, 0.0042836, 0.0043275, 0.004415, 0.004535, 0.004667, 0.0047615", \
                            "0.0043442, 0.0043369, 0.0043397, 0.0043694, 0.0044528, 0.0045825, 0.0047087", \
                            "0.0045835, 0.0045421, 0.0044883, 0.004444, 0.00444, 0.0045083, 0.0046367");
                }
                fall_power ("energy_x1_7x7") {
                    values ("-0.00019885, -0.00014894, -0.00011009, -8.9296e-05, -7.8878e-05, -7.5127e-05, -7.3564e-05", \
                            "-0.00036473, -0.00027417, -0.00018225, -0.00012423, -9.4747e-05, -8.1835e-05, -7.6055e-05", \
                            "-0.00052946, -0.00042746, -0.0002938, -0.00018507, -0.00012279, -9.4603e-05, -8.1438e-05", \
                            "-0.000648, -0.00056779, -0.00043309, -0.0002831, -0.00017456, -0.00011872, -9.1896e-05", \
                            "-0.00069048, -0.00064699, -0.00055026, -0.00039984, -0.00024973, -0.00015755, -0.0001092", \
                            "-0.00063523, -0.00062976, -0.00059452, -0.00049909, -0.00034765, -0.00021852, -0.00013849", \
                            "-0.0003967, -0.00043769, -0.00048037, -0.00048532, -0.00041103, -0.00028693, -0.00017918");
                }
            }
        }
    }
}
